# Whole-macro transient over its run-time budget

## What failed

With reltol 1e-4 a 310 us whole-macro density run had not finished after 16 CPU-minutes at tt,
against a budget of 4 CPU-minutes (density bench, schematic).

## Cause

The macro has about 2200 circuit equations. Most come from the internal nodes of the kit MOS models
and from about 70 res_xhigh_po instances, whose body is a voltage-dependent behavioural resistor.
Every clock period has two clock edges, the comparator decision and the chopper and DAC edges, and
reltol 1e-4 tripled the time points. KLU took more Newton iterations than the default solver on this
circuit.

## Fix

The density testbench keeps the default reltol (1e-3) and a 100 ns maximum step. One run then takes
about 6 to 7 CPU-minutes, still above the budget, and the time is recorded in the README with each
whole sign-off run. The remaining cost is spread over the whole circuit: replacing the trim DAC or the
logic with ideal stand-ins saved only about 20% each.
