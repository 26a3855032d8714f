"""Seven-read trim search on the model, with this corner's block simulations."""

import sys
from concurrent.futures import ThreadPoolExecutor

from panbrix import blocks, model, runs, sinc3, trim

OFFSETS_OHM = (-12.0, -7.5, 0.0, 7.5, 12.0)
RESIDUAL_CLOCKS = 1 << 14
READ_SETTLE_CLOCKS = 16

# CLK duty limit of the datasheet: a die trimmed at 50% is read at 50% plus and minus this
DUTY_LIMIT = 0.01


class BenchError(Exception):
    pass


def density_per_ohm(params):
    """Ones-density change for one Ohm of arm change, from the bridge and DAC currents."""
    full_scale = params.idac_0 - params.idac_1
    if full_scale <= 0:
        raise BenchError("the feedback DAC currents do not give negative feedback")
    return params.bridge_current_per_ohm() / full_scale


def offset_ohm(density, params):
    """The arm change that the bridge would need to bring this density to 0.5."""
    return (density - 0.5) / density_per_ohm(params)


def read(params, temp, folder, offset, code, duty=0.5, seed=1):
    bits = model.run(params, folder, sinc3.length(trim.DECIMATION), dr_ohm=offset, code=code, duty=duty,
                     settle_clocks=READ_SETTLE_CLOCKS, seed=seed, temp=temp)
    return sinc3.read(bits, trim.DECIMATION)


def long_density(params, temp, folder, offset, code, duty=0.5, chop_en=True, seed=1):
    bits = model.run(params, folder, RESIDUAL_CLOCKS, dr_ohm=offset, code=code, duty=duty, chop_en=chop_en,
                     settle_clocks=READ_SETTLE_CLOCKS, seed=seed, temp=temp)
    return float(bits.mean())


def trim_case(params, temp, folder, offset):
    """Offset before trim (from the search's first read, at mid-scale), the code found and the residual."""
    found = trim.search(lambda code: read(params, temp, folder, offset, code, seed=code + 1))
    first_code, first_density = found.reads[0]
    if first_code != trim.MID_CODE:
        raise BenchError("the search did not start at mid-scale")
    residual = offset_ohm(long_density(params, temp, folder, offset, found.code), params)
    return {"offset": offset, "before": offset_ohm(first_density, params), "code": found.code, "residual": residual}


def duty_residuals(params, temp, folder, code):
    """Residual of the 0 Ohm die, trimmed at 50% duty, read at both duty limits."""
    return [offset_ohm(long_density(params, temp, folder, 0.0, code, duty=0.5 + sign * DUTY_LIMIT), params)
            for sign in (-1, 1)]


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise BenchError("no cases to pick a worst from")
    return max(values, key=abs)


def case_name(offset):
    return ("m" if offset < 0 else "p") + f"{abs(offset):g}".replace(".", "p")


def search_all(params, temp, folder, at_once=None, offsets=OFFSETS_OHM):
    with ThreadPoolExecutor(max_workers=at_once or runs.workers(len(offsets))) as pool:
        jobs = [pool.submit(trim_case, params, temp, folder / case_name(offset), offset) for offset in offsets]
        return [job.result() for job in jobs]


def main():
    try:
        header, netlist, folder, vdd, temp = runs.environment()
        params = blocks.corner_parameters(folder / "blocks", header, netlist, vdd)
        cases = search_all(params, temp, folder)
        centre = next(case for case in cases if case["offset"] == 0.0)
        duty = duty_residuals(params, temp, folder / "duty", centre["code"])
        unchopped = offset_ohm(long_density(params, temp, folder / "unchopped", 0.0, trim.MID_CODE, chop_en=False), params)
    except (BenchError, runs.RunError, model.ModelError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    for case in cases:
        name = case_name(case["offset"])
        print(f"offset_before_trim_ohm_{name} = {case['before']:.4f}")
        print(f"code_{name} = {case['code']}")
        print(f"residual_ohm_{name} = {case['residual']:.4f}")
    residual = abs(worst(case["residual"] for case in cases))
    print(f"residual_ohm = {residual:.4f}")
    print(f"residual_duty_low_ohm = {duty[0]:.4f}")
    print(f"residual_duty_high_ohm = {duty[1]:.4f}")
    # the duty moves every die alike, so the worst die at a duty limit adds the centre die's shift
    shift = max(abs(value - centre["residual"]) for value in duty)
    print(f"residual_at_duty_limit_ohm = {residual + shift:.4f}")
    print(f"offset_unchopped_ohm = {unchopped:.4f}")
    print(f"trim_step_ohm = {abs(params.itrim[65] - params.itrim[63]) / 2 / params.bridge_current_per_ohm():.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
