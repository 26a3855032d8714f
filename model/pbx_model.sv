`timescale 1ns / 1ps

// Real-number model of the Panbrix loop. The bridge, the feedback DAC and the trim ladder push
// currents into the two virtual grounds, the fraction f of them reaches C1, OTA2 turns V1 into V2
// through R_Z2 and C2, and the comparator decides on V2 at every rising cmp_clk.
// Those three currents follow the supply, VDD (1 + ripple/VDD sin(2 pi f t)), the DAC's through its
// reference filter, while OTA1's offsets and noise do not. Time advances on a fixed grid of steps_per_clock steps a clock, and every port
// event splits the step it falls in, so clock edges and the comparator and DAC delays are exact.
module pbx_model (
    input  logic       cmp_clk,
    input  logic       chop,
    input  logic       int_rst,
    input  logic [6:0] trim,
    output logic       q
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real TWO_PI = 6.283185307179586;
    localparam real RESOLUTION = 1e-16;
    localparam int FLICKER_POLES = 7;
    localparam int GAUSSIAN_TABLE = 4096;

    // loop parameters, architecture nominal
    real vdd = 1.8;
    real r_arm = 3500.0;
    real gm1 = 1.45e-3;
    real a1_dc = 1000.0;
    real v1_max = 0.5;
    real vos1 = 0.0;
    real vn1_white = 6.0e-9;
    real vn1_corner_hz = 2e4;
    real c1 = 45e-12;
    real gm2 = 4e-6;
    real c2 = 10e-12;
    real rz2 = 160e3;
    real v2_max = 0.5;
    real vos_cmp = 0.0;
    real t_cmp = 2e-9;
    real t_dac = 1e-9;
    real idac_1 = -5.9e-6;
    real idac_0 = 5.9e-6;
    real r_dac = 306e3;
    real r_trim = 383e3;
    real reference_pole_tau = 0.0;
    real reference_zero_tau = 0.0;
    real reference_droop = 0.0;
    real itrim [0:127];
    real residual_ohm = 0.0;

    // bridge and run settings
    real dr = 0.0;
    real tone_ohm = 0.0;
    real tone_hz = 503.0;
    real ripple_v = 0.0;
    real ripple_hz = 0.0;
    real ripple_gain = 1.0;
    real ripple_phase = 0.0;
    real ripple_origin = 0.0;
    real step_ohm = 0.0;
    int step_clock = 0;
    real temp = 27.0;
    int bridge_noise = 0;
    int circuit_noise = 1;
    int seed = 1;
    int steps_per_clock = 2;
    int settle_clocks = 4;

    // Settings of the macro testbench are read here too, so that one reader checks the whole file.
    real clock_period = 1e-6;
    real duty = 0.5;
    int chop_en = 1;
    int code = 64;
    int clocks = 1024;

    bit loaded = 0;

    // derived
    real r_s, f, leak, white_psd, flicker_variance, i_residual, ripple_share, omega;
    real dac_ripple_gain, dac_ripple_cos, dac_ripple_sin;
    bit q_on_positive;

    // state
    real v1 = 0.0, w2 = 0.0, v2 = 0.0;
    real now = 0.0, step, next_step = 0.0, last_rise = -1.0;
    real i_trim, i_fixed, i_dac, i_bridge, i_noise;
    real ripple_plain, ripple_weighted, dac_plain, dac_weighted;
    real droop = 0.0, droop_time = 0.0;
    real chop_sign = -1.0;
    bit holding = 1;
    logic dac_q = 0;
    int edges_after_release = 0;
    bit tracking = 0;
    real peak_v1 = 0.0, peak_v2 = 0.0;
    real count_start = -1.0;

    // per-clock peaks, written to +trace=PATH
    int trace_file = 0;
    real clock_peak_v1 = 0.0, clock_peak_v2 = 0.0;

    // noise
    longint unsigned random_state;
    real gaussian_table [0:GAUSSIAN_TABLE-1];
    real flicker = 0.0, flicker_time = 0.0;
    real flicker_state [0:FLICKER_POLES-1];
    real flicker_span [0:1];
    real flicker_decay [0:1][0:FLICKER_POLES-1];
    real flicker_spread [0:1][0:FLICKER_POLES-1];

    // parameter file

    task automatic refuse(input string path, input int number, input string why);
        $fatal(1, "pbx_model: %0s line %0d: %0s", path, number, why);
    endtask

    function automatic int whole(input string path, input int number, input string name, input real value);
        if (value != $floor(value) || value > 2147483647.0 || value < -2147483648.0)
            $fatal(1, "pbx_model: %0s line %0d: %0s must be a whole number", path, number, name);
        return int'(value);
    endfunction

    task automatic set_value(input string path, input int number, input string name, input real value);
        if      (name == "vdd")             vdd = value;
        else if (name == "r_arm")           r_arm = value;
        else if (name == "gm1")             gm1 = value;
        else if (name == "a1_dc")           a1_dc = value;
        else if (name == "v1_max")          v1_max = value;
        else if (name == "vos1")            vos1 = value;
        else if (name == "vn1_white")       vn1_white = value;
        else if (name == "vn1_corner_hz")   vn1_corner_hz = value;
        else if (name == "c1")              c1 = value;
        else if (name == "gm2")             gm2 = value;
        else if (name == "c2")              c2 = value;
        else if (name == "rz2")             rz2 = value;
        else if (name == "v2_max")          v2_max = value;
        else if (name == "vos_cmp")         vos_cmp = value;
        else if (name == "t_cmp")           t_cmp = value;
        else if (name == "t_dac")           t_dac = value;
        else if (name == "idac_1")          idac_1 = value;
        else if (name == "idac_0")          idac_0 = value;
        else if (name == "r_dac")           r_dac = value;
        else if (name == "r_trim")          r_trim = value;
        else if (name == "reference_pole_tau") reference_pole_tau = value;
        else if (name == "reference_zero_tau") reference_zero_tau = value;
        else if (name == "reference_droop") reference_droop = value;
        else if (name == "residual_ohm")    residual_ohm = value;
        else if (name == "dr")              dr = value;
        else if (name == "tone_ohm")        tone_ohm = value;
        else if (name == "tone_hz")         tone_hz = value;
        else if (name == "ripple_v")        ripple_v = value;
        else if (name == "ripple_hz")       ripple_hz = value;
        else if (name == "ripple_gain")     ripple_gain = value;
        else if (name == "ripple_phase")    ripple_phase = value;
        else if (name == "ripple_origin")   ripple_origin = value;
        else if (name == "step_ohm")        step_ohm = value;
        else if (name == "step_clock")      step_clock = whole(path, number, name, value);
        else if (name == "temp")            temp = value;
        else if (name == "clock_period")    clock_period = value;
        else if (name == "duty")            duty = value;
        else if (name == "bridge_noise")    bridge_noise = whole(path, number, name, value);
        else if (name == "circuit_noise")   circuit_noise = whole(path, number, name, value);
        else if (name == "seed")            seed = whole(path, number, name, value);
        else if (name == "steps_per_clock") steps_per_clock = whole(path, number, name, value);
        else if (name == "settle_clocks")   settle_clocks = whole(path, number, name, value);
        else if (name == "chop_en")         chop_en = whole(path, number, name, value);
        else if (name == "code")            code = whole(path, number, name, value);
        else if (name == "clocks")          clocks = whole(path, number, name, value);
        else refuse(path, number, {"unknown name ", name});
    endtask

    task automatic read_parameters(input string path);
        int file, count, number, entries, first_missing;
        string line, name, extra;
        logic [8*1024-1:0] buffer;
        real value, index;
        bit given [0:127];

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "pbx_model: cannot read the parameter file %0s", path);
        number = 0;
        entries = 0;
        foreach (given[k]) given[k] = 0;
        while ($fgets(buffer, file)) begin
            number++;
            line = string'(buffer);
            buffer = '0;

            // $sscanf leaves a field it cannot fill untouched, so clear them all
            name = "";
            extra = "";
            value = 0.0;
            index = 0.0;
            count = $sscanf(line, "%s", name);
            if (count < 1 || name.substr(0, 0) == "#") begin
                // blank line or comment
            end else if (name == "itrim") begin
                count = $sscanf(line, "%s %f %f %s", name, index, value, extra);
                if (count != 3) refuse(path, number, "itrim needs a code and one number");
                if (index != $floor(index) || index < 0 || index > 127) refuse(path, number, "itrim code outside 0 to 127");
                if (value - value != 0.0) refuse(path, number, "not a finite number");
                itrim[int'(index)] = value;
                if (!given[int'(index)]) entries++;
                given[int'(index)] = 1;
            end else begin
                count = $sscanf(line, "%s %f %s", name, value, extra);
                if (count != 2) refuse(path, number, {"expected one number after ", name});
                if (value - value != 0.0) refuse(path, number, "not a finite number");
                set_value(path, number, name, value);
            end
        end
        $fclose(file);

        if (entries != 0 && entries != 128) begin
            first_missing = 0;
            while (given[first_missing]) first_missing++;
            $fatal(1, "pbx_model: %0s gives %0d of the 128 itrim entries, code %0d is missing",
                   path, entries, first_missing);
        end
        if (entries == 0)
            foreach (itrim[k]) itrim[k] = vdd * (k - 64) / (64.0 * r_trim);
    endtask

    task automatic check_parameters();
        if (vdd <= 0 || r_arm <= 0 || gm1 <= 0 || a1_dc <= 0 || c1 <= 0 || gm2 <= 0 || c2 <= 0 ||
            rz2 <= 0 || r_dac <= 0 || r_trim <= 0 || clock_period <= 0)
            $fatal(1, "pbx_model: supplies, gains, resistors, capacitors and the clock period must be positive");
        if (v1_max <= 0 || v2_max <= 0) $fatal(1, "pbx_model: v1_max and v2_max must be positive");
        if (t_cmp < 0 || t_dac < 0 || vn1_white < 0 || vn1_corner_hz < 0 || tone_hz < 0 || ripple_hz < 0 || ripple_gain < 0)
            $fatal(1, "pbx_model: delays, noise densities and the tone and ripple frequencies must not be negative");
        if ((ripple_v < 0 ? -ripple_v : ripple_v) >= vdd) $fatal(1, "pbx_model: the ripple reaches the supply");
        if (step_clock < 0) $fatal(1, "pbx_model: step_clock must not be negative");
        if (reference_pole_tau < 0 || reference_zero_tau < 0 || reference_droop < 0 || reference_droop >= 1)
            $fatal(1, "pbx_model: the reference's time constants and droop must not be negative, and the droop below 1");
        if (reference_pole_tau == 0 && (reference_zero_tau != 0 || reference_droop != 0))
            $fatal(1, "pbx_model: a reference zero or droop needs a reference pole");
        if (idac_0 == idac_1) $fatal(1, "pbx_model: idac_0 and idac_1 are equal, so the loop has no feedback");
        if ((dr < 0 ? -dr : dr) + (tone_ohm < 0 ? -tone_ohm : tone_ohm) >= r_arm ||
            (dr + step_ohm < 0 ? -dr - step_ohm : dr + step_ohm) + (tone_ohm < 0 ? -tone_ohm : tone_ohm) >= r_arm)
            $fatal(1, "pbx_model: the arm change reaches the arm resistance");
        if (temp <= -273.15) $fatal(1, "pbx_model: temp is below absolute zero");
        if (steps_per_clock < 1 || clocks < 1 || settle_clocks < 0)
            $fatal(1, "pbx_model: steps_per_clock and clocks must be at least 1, settle_clocks at least 0");
        if (duty <= 0 || duty >= 1) $fatal(1, "pbx_model: duty must lie between 0 and 1");
        if (code < 0 || code > 127) $fatal(1, "pbx_model: code outside 0 to 127");
        if (chop_en > 1 || bridge_noise > 1 || circuit_noise > 1 || chop_en < 0 || bridge_noise < 0 || circuit_noise < 0)
            $fatal(1, "pbx_model: chop_en, bridge_noise and circuit_noise are 0 or 1");
    endtask

    // random numbers

    function real uniform();
        random_state = random_state * 64'd6364136223846793005 + 64'd1442695040888963407;
        return (real'(random_state >> 11) + 1.0) / 9007199254740992.0;
    endfunction

    // Every draw picks one entry of a table of Box-Muller values, scaled to zero mean and unit
    // variance, by the top bits of the generator. A look-up is four times cheaper than
    // Box-Muller in vvp, and only the noise density matters here, not the tails.
    task fill_gaussian_table();
        real radius, angle, mean, power;
        mean = 0.0;
        power = 0.0;
        for (int k = 0; k < GAUSSIAN_TABLE; k += 2) begin
            radius = $sqrt(-2.0 * $ln(uniform()));
            angle = TWO_PI * uniform();
            gaussian_table[k] = radius * $cos(angle);
            gaussian_table[k + 1] = radius * $sin(angle);
            mean = mean + gaussian_table[k] + gaussian_table[k + 1];
        end
        mean = mean / GAUSSIAN_TABLE;
        for (int k = 0; k < GAUSSIAN_TABLE; k++) power = power + (gaussian_table[k] - mean) ** 2;
        power = power / GAUSSIAN_TABLE;
        for (int k = 0; k < GAUSSIAN_TABLE; k++) gaussian_table[k] = (gaussian_table[k] - mean) / $sqrt(power);
    endtask

    function real gaussian();
        random_state = random_state * 64'd6364136223846793005 + 64'd1442695040888963407;
        return gaussian_table[random_state[63:52]];
    endfunction

    // OTA1 flicker as a sum of first-order processes, one pole a decade from 1 Hz to 1 MHz. Each
    // carries vn1_white^2 vn1_corner_hz ln(10), which gives 1/f within 0.3 dB over that range.
    // They advance at both clock edges, with one set of coefficients for each half of the clock.
    function void set_flicker_steps(input bit half, input real span);
        for (int k = 0; k < FLICKER_POLES; k++) begin
            flicker_decay[half][k] = $exp(-TWO_PI * (10.0 ** k) * span);
            flicker_spread[half][k] = $sqrt(flicker_variance * (1.0 - flicker_decay[half][k] ** 2));
        end
        flicker_span[half] = span;
    endfunction

    // unrolled, because a loop costs more than its body in vvp
    function void update_flicker(input bit half);
        real span;
        span = now - flicker_time;
        flicker_time = now;
        if (flicker_variance == 0.0 || span <= 0.0) return;
        if (span - flicker_span[half] > 1e-9 * span || flicker_span[half] - span > 1e-9 * span)
            set_flicker_steps(half, span);
        flicker_state[0] = flicker_decay[half][0] * flicker_state[0] + flicker_spread[half][0] * gaussian();
        flicker_state[1] = flicker_decay[half][1] * flicker_state[1] + flicker_spread[half][1] * gaussian();
        flicker_state[2] = flicker_decay[half][2] * flicker_state[2] + flicker_spread[half][2] * gaussian();
        flicker_state[3] = flicker_decay[half][3] * flicker_state[3] + flicker_spread[half][3] * gaussian();
        flicker_state[4] = flicker_decay[half][4] * flicker_state[4] + flicker_spread[half][4] * gaussian();
        flicker_state[5] = flicker_decay[half][5] * flicker_state[5] + flicker_spread[half][5] * gaussian();
        flicker_state[6] = flicker_decay[half][6] * flicker_state[6] + flicker_spread[half][6] * gaussian();
        flicker = flicker_state[0] + flicker_state[1] + flicker_state[2] + flicker_state[3] +
                  flicker_state[4] + flicker_state[5] + flicker_state[6];
    endfunction

    // integration

    function real seconds();
        return $realtime * 1e-9;
    endfunction

    // DAC and trim follow the supply, the offsets do not
    function void refresh_inputs();
        i_dac = (dac_q ? idac_1 : idac_0) * (1.0 - droop);
        i_fixed = chop_sign * (vos1 + flicker) / r_s + i_residual;
    endfunction

    // Every DAC edge takes a fixed charge from the reference filter, which it recovers with its
    // own time constant.
    function void update_droop();
        if (reference_droop == 0.0) return;
        droop = droop * $exp(-(now - droop_time) / reference_pole_tau);
        droop_time = now;
    endfunction

    // Bridge current and white noise are held over one grid step, the current taken at its middle.
    // OTA1's white noise goes in unchopped, because a white noise times a known +/-1 sequence is
    // the same white noise.
    function void set_bridge();
        real change;
        change = dr + tone_ohm * $sin(TWO_PI * tone_hz * (now + 0.5 * step));
        i_bridge = 2.0 * vdd * change / (r_arm * r_arm - change * change);
    endfunction

    function void begin_step();
        set_bridge();
        if (reference_droop != 0.0) begin
            update_droop();
            refresh_inputs();
        end
        i_noise = white_psd > 0.0 ? $sqrt(white_psd / (2.0 * step)) * gaussian() : 0.0;
        next_step = now + step;
    endfunction

    // Integrals of sin(omega t) over a span of 2 h about centre, plain and weighted by the time
    // left to the span's end, and the same for the DAC's filtered sine, which is shifted by its
    // phase. The weighted one takes a series where its two terms nearly cancel.
    function void ripple_integrals(input real centre, input real h);
        real x, sine, cosine, even, odd, dac_sine, dac_cosine;
        x = omega * h;
        sine = $sin(omega * centre);
        cosine = $cos(omega * centre);
        if (x < 1e-2) begin
            even = 2.0 * h * (1.0 - x * x / 6.0 * (1.0 - x * x / 20.0));
            odd = x / 3.0 * (1.0 - x * x / 10.0 * (1.0 - x * x / 28.0));
        end else begin
            even = 2.0 * h * $sin(x) / x;
            odd = ($sin(x) - x * $cos(x)) / (x * x);
        end
        ripple_plain = even * sine;
        ripple_weighted = h * ripple_plain - 2.0 * h * h * cosine * odd;
        dac_sine = sine * dac_ripple_cos + cosine * dac_ripple_sin;
        dac_cosine = cosine * dac_ripple_cos - sine * dac_ripple_sin;
        dac_plain = even * dac_sine;
        dac_weighted = h * dac_plain - 2.0 * h * h * dac_cosine * odd;
    endfunction

    // c1 dV1/dt = f i - V1 f/(a1_dc r_s) and V2 = gm2 (rz2 V1 + integral of V1/c2). V1 and its
    // integral are stepped with the exact solution, so a step of any length is exact for inputs
    // held over it. Only a clip inside a step is taken at the step's end.
    // The ripple's share of the current is integrated exactly too, but without the leak, which
    // changes V1 by less than 1e-3 of its own size over a step.
    function void integrate(input real span);
        real x, slope, ramp, area, v1_next, i2, share;
        if (holding) return;

        x = leak * span / c1;
        if (x < 1e-2) begin
            ramp = 1.0 - x * (1.0 / 2.0 - x * (1.0 / 6.0 - x / 24.0));
            area = 1.0 / 2.0 - x * (1.0 / 6.0 - x * (1.0 / 24.0 - x / 120.0));
        end else begin
            ramp = (1.0 - $exp(-x)) / x;
            area = (x - 1.0 + $exp(-x)) / (x * x);
        end
        slope = (f * ((i_dac + i_trim + i_fixed) + (i_bridge + i_noise)) - leak * v1) / c1;
        v1_next = v1 + slope * span * ramp;
        area = v1 * span + slope * span * span * area;
        if (ripple_share != 0.0) begin
            ripple_integrals(now + 0.5 * span - ripple_origin, 0.5 * span);
            share = ripple_share * f * (i_trim + i_bridge) / c1;
            v1_next = v1_next + share * ripple_plain;
            area = area + share * ripple_weighted;
            share = ripple_share * dac_ripple_gain * f * i_dac / c1;
            v1_next = v1_next + share * dac_plain;
            area = area + share * dac_weighted;
        end

        // OTA1 clip
        if (v1_next > v1_max || v1_next < -v1_max) begin
            v1_next = v1_next > 0.0 ? v1_max : -v1_max;
            area = 0.5 * (v1 + v1_next) * span;
        end

        // Where V2 clips, OTA2 delivers only what R_Z2 passes from the clipped output to C2.
        i2 = gm2 * area / span;
        if (rz2 * i2 + w2 > v2_max) i2 = (v2_max - w2) / rz2;
        else if (rz2 * i2 + w2 < -v2_max) i2 = (-v2_max - w2) / rz2;
        w2 = w2 + i2 * span / c2;
        v1 = v1_next;
        v2 = gm2 * rz2 * v1 + w2;
        if (v2 > v2_max) v2 = v2_max;
        else if (v2 < -v2_max) v2 = -v2_max;

        if (tracking) begin
            if (v1 > peak_v1) peak_v1 = v1;
            else if (-v1 > peak_v1) peak_v1 = -v1;
            if (v2 > peak_v2) peak_v2 = v2;
            else if (-v2 > peak_v2) peak_v2 = -v2;
            if (v1 > clock_peak_v1) clock_peak_v1 = v1;
            else if (-v1 > clock_peak_v1) clock_peak_v1 = -v1;
            if (v2 > clock_peak_v2) clock_peak_v2 = v2;
            else if (-v2 > clock_peak_v2) clock_peak_v2 = -v2;
        end
    endfunction

    function void advance(input real target);
        while (target - now > RESOLUTION) begin
            if (next_step - target > RESOLUTION) begin
                integrate(target - now);
                now = target;
            end else begin
                integrate(next_step - now);
                now = next_step;
                begin_step();
            end
        end
    endfunction

    // set-up
    initial begin
        string path;
        int override;

        q = 0;
        if ($value$plusargs("params=%s", path)) read_parameters(path);
        else foreach (itrim[k]) itrim[k] = vdd * (k - 64) / (64.0 * r_trim);
        if ($value$plusargs("steps_per_clock=%d", override)) steps_per_clock = override;
        check_parameters();
        if ($value$plusargs("trace=%s", path)) begin
            trace_file = $fopen(path, "w");
            if (trace_file == 0) $fatal(1, "pbx_model: cannot write the trace %0s", path);
        end

        r_s = 1.0 / (2.0 / r_arm + 1.0 / r_dac + 1.0 / r_trim);
        f = gm1 * r_s / (1.0 + gm1 * r_s);
        leak = f / (a1_dc * r_s);
        white_psd = 0.0;
        if (circuit_noise) white_psd = white_psd + (vn1_white / r_s) ** 2;
        if (bridge_noise) white_psd = white_psd + 16.0 * BOLTZMANN * (temp + 273.15) / r_arm;
        flicker_variance = circuit_noise ? vn1_white ** 2 * vn1_corner_hz * $ln(10.0) : 0.0;
        i_residual = residual_ohm * 2.0 * vdd / (r_arm * r_arm);
        ripple_share = ripple_v / vdd;
        omega = TWO_PI * ripple_hz;

        // the reference's response at the ripple frequency, which the runner takes from the
        // simulated response or from its pole and zero
        dac_ripple_gain = ripple_gain;
        dac_ripple_cos = $cos(ripple_phase);
        dac_ripple_sin = $sin(ripple_phase);

        // A positive V2 means excess charge on C1, so q asserts on it when q = 1 lowers the DAC
        // current. Only the given currents decide this, whatever their sign.
        q_on_positive = idac_1 < idac_0;

        random_state = 64'h9E3779B97F4A7C15 ^ longint'(seed);
        for (int k = 0; k < 4; k++) void'(uniform());
        fill_gaussian_table();
        for (int k = 0; k < FLICKER_POLES; k++)
            flicker_state[k] = circuit_noise ? $sqrt(flicker_variance) * gaussian() : 0.0;

        now = seconds();
        flicker_time = now;
        droop_time = now;
        flicker_span[0] = -1.0;
        flicker_span[1] = -1.0;
        step = clock_period / steps_per_clock;
        holding = int_rst !== 1'b0;
        i_trim = $isunknown(trim) ? 0.0 : itrim[trim];
        refresh_inputs();
        begin_step();
        loaded = 1;
    end

    // comparator and SR latch, and the flicker at both edges
    always @(cmp_clk) if (loaded) begin
        advance(seconds());
        if (cmp_clk === 1'b1) begin
            if (last_rise >= 0.0) step = (now - last_rise) / steps_per_clock;
            last_rise = now;
            q <= #(t_cmp * 1e9) ((v2 - vos_cmp > 0.0) == q_on_positive);

            // peaks over the same window as the bits the testbench keeps
            if (tracking && trace_file != 0) $fwrite(trace_file, "%.6e %.6e\n", clock_peak_v1, clock_peak_v2);
            clock_peak_v1 = 0.0;
            clock_peak_v2 = 0.0;
            if (!holding) edges_after_release++;
            tracking = edges_after_release > settle_clocks;
            if (tracking && count_start < 0.0) count_start = now;

            // input step after step_clock counted clocks
            if (step_ohm != 0.0 && edges_after_release == settle_clocks + step_clock + 1) begin
                dr = dr + step_ohm;
                set_bridge();
            end
        end
        if (flicker_variance > 0.0) begin
            update_flicker(cmp_clk === 1'b1);
            refresh_inputs();
        end
    end

    // NRZ feedback DAC
    always @(q) dac_q <= #(t_dac * 1e9) q;

    always @(dac_q) if (loaded) begin
        advance(seconds());
        if (reference_droop != 0.0) begin
            update_droop();
            droop = droop + reference_droop;
        end
        refresh_inputs();
    end

    // choppers
    always @(chop) if (loaded) begin
        advance(seconds());
        if (chop === 1'b1) chop_sign = 1.0;
        else if (chop === 1'b0 || holding) chop_sign = -1.0;
        else $fatal(1, "pbx_model: chop is unknown while the integrators run");
        refresh_inputs();
    end

    always @(trim) if (loaded) begin
        advance(seconds());
        if (!holding && $isunknown(trim)) $fatal(1, "pbx_model: trim is unknown while the integrators run");
        i_trim = $isunknown(trim) ? 0.0 : itrim[trim];
        refresh_inputs();
    end

    // integrator reset
    always @(int_rst) if (loaded) begin
        advance(seconds());
        holding = int_rst !== 1'b0;
        if (holding) begin
            v1 = 0.0;
            w2 = 0.0;
            v2 = 0.0;
            edges_after_release = 0;
            tracking = 0;
        end else if ($isunknown(trim) || $isunknown(chop)) begin
            $fatal(1, "pbx_model: the integrators leave reset with trim or chop unknown");
        end
    end

    final begin
        $display("peak_v1 = %.6e", peak_v1);
        $display("peak_v2 = %.6e", peak_v2);
        $display("count_start = %.9e", count_start);
        if (trace_file != 0) $fclose(trace_file);
    end

endmodule
