"""Parameter files, build and runs of the real-number model of the modulator."""

import dataclasses
import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "pbx_model.sv", ROOT / "model" / "pbx_model_tb.sv", ROOT / "rtl" / "pbx_ctrl.sv"]
PROGRAM = "pbx_model.vvp"

# the smallest step count that the convergence test holds against twice as many steps
STEPS_PER_CLOCK = 2
TRIM_CODES = 128

RUN_SETTINGS = {
    "dr", "tone_ohm", "tone_hz", "temp", "bridge_noise", "circuit_noise", "seed",
    "steps_per_clock", "settle_clocks", "clock_period", "duty", "chop_en", "code", "clocks",
    "ripple_v", "ripple_hz", "ripple_origin", "ripple_gain", "ripple_phase", "step_ohm", "step_clock",
}

ERROR_LINE = re.compile(r"\b(error|fatal|sorry)\b", re.IGNORECASE)
PEAK_LINE = re.compile(r"^(peak_v[12]|count_start) = (\S+)\s*$", re.MULTILINE)


class ModelError(RuntimeError):
    pass


def nominal_trim(vdd=1.8, r_trim=383e3):
    return [vdd * (code - 64) / (64 * r_trim) for code in range(TRIM_CODES)]


@dataclasses.dataclass
class Parameters:
    vdd: float = 1.8
    r_arm: float = 3500.0
    gm1: float = 1.45e-3
    a1_dc: float = 1000.0
    v1_max: float = 0.5
    vos1: float = 0.0
    vn1_white: float = 6.0e-9
    vn1_corner_hz: float = 2e4
    c1: float = 45e-12
    gm2: float = 4e-6
    c2: float = 10e-12
    rz2: float = 160e3
    v2_max: float = 0.5
    vos_cmp: float = 0.0
    t_cmp: float = 2e-9
    t_dac: float = 1e-9
    idac_1: float = -5.9e-6
    idac_0: float = 5.9e-6
    r_dac: float = 306e3
    itrim: list = dataclasses.field(default_factory=nominal_trim)
    r_trim: float = 383e3
    residual_ohm: float = 0.0
    # the DAC reference's response to the supply, (1 + s zero_tau)/(1 + s pole_tau), and the
    # relative drop of the DAC current at each DAC edge; a zero pole means it follows VDD
    reference_pole_tau: float = 0.0
    reference_zero_tau: float = 0.0
    reference_droop: float = 0.0
    # the simulated response as (frequency, real, imaginary) relative to DC, which replaces the
    # pole and zero for the ripple where it is given; it stays out of the model's file
    reference_table: tuple = ()

    def reference_at(self, hz):
        """Gain and phase of the DAC current's response to the supply at hz.

        The table is interpolated linearly in real and imaginary part over log frequency, and a
        frequency outside it is refused. Without a table the pole and zero give it.
        """
        if not self.reference_table:
            omega = 2 * math.pi * hz
            gain = math.sqrt((1 + (omega * self.reference_zero_tau) ** 2) / (1 + (omega * self.reference_pole_tau) ** 2))
            return gain, math.atan(omega * self.reference_zero_tau) - math.atan(omega * self.reference_pole_tau)
        frequency, real, imag = (np.array(column, dtype=float) for column in zip(*self.reference_table))
        if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
            raise ModelError("the reference's table needs rising positive frequencies")
        if not frequency[0] <= hz <= frequency[-1]:
            raise ModelError(f"no reference response at {hz:.6g} Hz, the table spans {frequency[0]:.6g} to {frequency[-1]:.6g} Hz")
        position = math.log(hz)
        value = complex(np.interp(position, np.log(frequency), real), np.interp(position, np.log(frequency), imag))
        return abs(value), math.atan2(value.imag, value.real)

    def source_resistance(self):
        """Resistance of each virtual ground to AC ground: both arms, the DAC and the trim ladder."""
        return 1.0 / (2.0 / self.r_arm + 1.0 / self.r_dac + 1.0 / self.r_trim)

    def bridge_current_per_ohm(self):
        """Differential bridge current for one Ohm of arm change, 2 vdd/r_arm^2."""
        return 2.0 * self.vdd / self.r_arm**2

    def current_fraction(self):
        """Share of every input current that reaches C1, g_m1 R_s/(1 + g_m1 R_s)."""
        loop_gain = self.gm1 * self.source_resistance()
        return loop_gain / (1.0 + loop_gain)


class Bitstream(np.ndarray):
    """Bits of one run, with the peak differential swings of both integrators in volts.

    count_start is the model's time of the first counted clock edge, and trace, when asked for,
    holds the peak |V1| and |V2| of every counted clock as rows.
    """

    def __new__(cls, bits, peak_v1, peak_v2, count_start=None, trace=None):
        array = np.asarray(bits, dtype=int).view(cls)
        array.peak_v1 = peak_v1
        array.peak_v2 = peak_v2
        array.count_start = count_start
        array.trace = trace
        return array

    def __array_finalize__(self, source):
        self.peak_v1 = getattr(source, "peak_v1", None)
        self.peak_v2 = getattr(source, "peak_v2", None)
        self.count_start = getattr(source, "count_start", None)
        self.trace = getattr(source, "trace", None)

    def __array_wrap__(self, result, context=None, return_scalar=False):
        # reductions such as mean() give plain numbers
        if result.ndim == 0:
            return result[()]
        return super().__array_wrap__(result, context)


def _number(value):
    if isinstance(value, (bool, np.bool_)):
        return "1" if value else "0"
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"{value} is not a finite number")
    return repr(value)


def write_parameters(path, params, **run_settings):
    """The model's parameter file: a "name value" line each, and "itrim CODE value" for the table."""
    unknown = set(run_settings) - RUN_SETTINGS
    if unknown:
        raise ValueError(f"unknown run settings: {', '.join(sorted(unknown))}")
    if len(params.itrim) != TRIM_CODES:
        raise ValueError(f"itrim has {len(params.itrim)} entries, {TRIM_CODES} needed")
    lines = []
    for field in dataclasses.fields(params):
        if field.name not in ("itrim", "reference_table"):
            lines.append(f"{field.name} {_number(getattr(params, field.name))}")
    for code, current in enumerate(params.itrim):
        lines.append(f"itrim {code} {_number(current)}")
    for name, value in run_settings.items():
        lines.append(f"{name} {_number(value)}")
    Path(path).write_text("\n".join(lines) + "\n")


def build(folder, sources=SOURCES):
    """Compile the model and its testbench into folder, unless the program there is newer than them."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / PROGRAM
    missing = [str(source) for source in sources if not Path(source).is_file()]
    if missing:
        raise ModelError(f"missing model sources: {', '.join(missing)}")
    newest = max(Path(source).stat().st_mtime for source in sources)
    if program.is_file() and program.stat().st_mtime >= newest:
        return program

    # compile to a private name first, so that runs sharing the folder never see half a program
    handle, partial = tempfile.mkstemp(dir=folder, prefix="build-", suffix=".vvp")
    os.close(handle)
    try:
        result = subprocess.run(["iverilog", "-g2012", "-o", partial, *map(str, sources)],
                                capture_output=True, text=True)
    except FileNotFoundError as error:
        os.unlink(partial)
        raise ModelError(f"iverilog is not installed: {error}") from error
    log = result.stdout + result.stderr
    if result.returncode != 0 or ERROR_LINE.search(log) or os.path.getsize(partial) == 0:
        os.unlink(partial)
        raise ModelError(f"iverilog failed (exit {result.returncode}):\n{log}")
    os.replace(partial, program)
    return program


def check_log(log):
    """Peaks and the start of the count printed by the model, refusing any error line."""
    for line in log.splitlines():
        if ERROR_LINE.search(line):
            raise ModelError(f"the model run reported: {line.strip()}")
    peaks = {}
    for name, text in PEAK_LINE.findall(log):
        try:
            peaks[name] = float(text)
        except ValueError:
            raise ModelError(f"the model run printed {name} = {text}") from None
        if not np.isfinite(peaks[name]) or peaks[name] < 0:
            raise ModelError(f"the model run printed {name} = {text}")
    for name in ("peak_v1", "peak_v2", "count_start"):
        if name not in peaks:
            raise ModelError(f"the model run printed no {name}")
    return peaks


def read_bits(path, clocks):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"no bits from the model run: {error}") from error
    text = "".join(text.split())
    if len(text) != clocks:
        raise ModelError(f"{path} holds {len(text)} bits, {clocks} expected")
    if set(text) - {"0", "1"}:
        raise ModelError(f"{path} holds characters other than 0 and 1: {sorted(set(text) - {'0', '1'})}")
    return np.frombuffer(text.encode(), dtype=np.uint8) - ord("0")


def read_trace(path, clocks):
    """Peak |V1| and |V2| of each counted clock, one row a clock."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
        trace = np.array(rows, dtype=float)
    except (OSError, ValueError) as error:
        raise ModelError(f"no trace from the model run: {error}") from error
    if trace.ndim != 2 or trace.shape[1] != 2 or not np.all(np.isfinite(trace)) or np.any(trace < 0):
        raise ModelError(f"{path} is not two peaks a clock")
    # Row k is the clock from counted edge k + 1 to k + 2. The model writes it at its closing edge,
    # and the run stops at the last counted edge before the model has seen it.
    if trace.shape[0] != clocks - 2:
        raise ModelError(f"{path} holds {trace.shape[0]} clocks, {clocks - 2} expected")
    return trace


def simulate(folder, parameter_path, clocks, trace=False):
    """One run of the built program on an existing parameter file."""
    program = build(folder)
    parameter_path = Path(parameter_path).resolve()
    handle, bits_path = tempfile.mkstemp(dir=folder, prefix="run-", suffix=".bits")
    os.close(handle)
    arguments = ["vvp", "-n", str(program), f"+params={parameter_path}", f"+bits={bits_path}"]
    trace_path = None
    if trace:
        handle, trace_path = tempfile.mkstemp(dir=folder, prefix="run-", suffix=".trace")
        os.close(handle)
        arguments.append(f"+trace={trace_path}")
    try:
        try:
            result = subprocess.run(arguments, capture_output=True, text=True, cwd=folder)
        except FileNotFoundError as error:
            raise ModelError(f"vvp is not installed: {error}") from error
        log = result.stdout + result.stderr
        if result.returncode != 0:
            raise ModelError(f"the model run exited with {result.returncode}:\n{log}")
        peaks = check_log(log)
        bits = read_bits(bits_path, clocks)
        peaks_a_clock = read_trace(trace_path, clocks) if trace else None
    finally:
        os.unlink(bits_path)
        if trace_path:
            os.unlink(trace_path)
    return Bitstream(bits, peaks["peak_v1"], peaks["peak_v2"], peaks["count_start"], peaks_a_clock)


def run(params, folder, clocks, dr_ohm=0.0, tone_ohm=0.0, tone_hz=503.0, code=64, duty=0.5,
        chop_en=True, bridge_noise=False, circuit_noise=True, seed=1, settle_clocks=4,
        steps_per_clock=STEPS_PER_CLOCK, temp=27.0, clock_period=1e-6, ripple_v=0.0, ripple_hz=0.0,
        ripple_origin=0.0, step_ohm=0.0, step_clock=0, trace=False):
    """Bits of a macro run of the model, with peak_v1, peak_v2 and count_start as attributes.

    The supply carries ripple_v sin(2 pi ripple_hz (t - ripple_origin)) in the model's time, and
    the arm change steps by step_ohm after step_clock counted clocks.
    """
    folder = Path(folder)
    build(folder)
    ripple_gain, ripple_phase = params.reference_at(ripple_hz) if ripple_v else (1.0, 0.0)
    handle, parameter_path = tempfile.mkstemp(dir=folder, prefix="run-", suffix=".params")
    os.close(handle)
    try:
        write_parameters(parameter_path, params, dr=dr_ohm, tone_ohm=tone_ohm, tone_hz=tone_hz,
                         code=int(code), duty=duty, chop_en=bool(chop_en), bridge_noise=bool(bridge_noise),
                         circuit_noise=bool(circuit_noise), seed=int(seed), settle_clocks=int(settle_clocks),
                         steps_per_clock=int(steps_per_clock), temp=temp, clock_period=clock_period,
                         clocks=int(clocks), ripple_v=ripple_v, ripple_hz=ripple_hz, ripple_origin=ripple_origin,
                         ripple_gain=ripple_gain, ripple_phase=ripple_phase, step_ohm=step_ohm,
                         step_clock=int(step_clock))
        return simulate(folder, parameter_path, int(clocks), trace=trace)
    finally:
        os.unlink(parameter_path)


def read_parameters(path):
    """Parameters from a file that write_parameters wrote without run settings."""
    names = {field.name for field in dataclasses.fields(Parameters)} - {"itrim", "reference_table"}
    values, table = {}, {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"no parameter file: {error}") from error
    for number, line in enumerate(lines, 1):
        words = line.split()
        try:
            if len(words) == 3 and words[0] == "itrim":
                table[int(words[1])] = float(words[2])
            elif len(words) == 2 and words[0] in names:
                values[words[0]] = float(words[1])
            else:
                raise ValueError(line)
        except ValueError as error:
            raise ModelError(f"{path}, line {number}: {line!r} is not a parameter") from error
    if sorted(table) != list(range(TRIM_CODES)) or set(values) != names:
        raise ModelError(f"{path} does not give every parameter and trim code")
    return Parameters(**values, itrim=[table[code] for code in range(TRIM_CODES)])
