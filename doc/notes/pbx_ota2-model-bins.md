# NMOS sizes that have no valid model

## What failed

Some `sky130_fd_pr__nfet_01v8` sizes stop ngspice with `Fatal: Pclm = ... is not positive` during BSIM4 parameter checking.

## Cause

Bin selection follows the total width, while the parameters are computed per finger. For example `w=6 l=4 nf=6` and `w=7 l=4 nf=7` fail at every corner, and `w=0.42 l=20` fails at ss only. `w=1 l=4` with `m=6` and `w=0.5 l=20` are fine.

## Fix

OTA2 builds every ratio that matters from one unit geometry a type (PMOS LVT 5/8, NMOS 5/8), each unit its own instance, so all of them share one bin. Instances rather than `m` copies are used because copies made with `m` share one mismatch draw. Check a new size at tt, ss and ff before using it, because the failure can appear at one corner only.
