// Real-number model of the second-order CIFF loop and its CoI decimation. One
// call of convert() runs a conversion from reset: two integrators with finite,
// output-dependent OTA gain, a charge-transfer gain that may depend on the step,
// offset and charge injection, a step error that depends on V1 and a compression
// of V1 as read at the output, kT/C and OTA noise as seeded draws, the passive
// summer and the comparator with its offset. Every parameter starts ideal and is
// overwritten by load() from a file that the characterisation writes.
`timescale 1ns / 1ps

module adc_loop;

    localparam int MAX_CLOCKS = 4096;
    localparam int MAX_TABLE = 128;
    localparam real BOLTZMANN = 1.380649e-23;

    // Capacitors and nominal coefficients
    real vref = 0.9;
    real cs1 = 1.0e-12;
    real ci1 = 3.0e-12;
    real cs2 = 0.25e-12;
    real ci2 = 0.5e-12;
    real a1 = 1.0;
    real a2 = 1.0;
    real summer_gain = 1.0;

    // Non-idealities, all zero or ideal by default
    real gain1_volts[MAX_TABLE];
    real gain1[MAX_TABLE];
    int gain1_points = 0;
    real gain2_volts[MAX_TABLE];
    real gain2[MAX_TABLE];
    int gain2_points = 0;
    real transfer1 = 1.0;
    real transfer1_slope = 0.0;
    real transfer2 = 1.0;
    real offset1 = 0.0;
    real injection1 = 0.0;
    real v1_linear = 0.0;
    real v1_square = 0.0;
    real v1_cube = 0.0;
    real offset2 = 0.0;
    real v1_start = 0.0;
    real v2_start = 0.0;
    real comparator_offset = 0.0;

    // Noise
    real temperature = 27.0;
    real ota1_white_rms = 0.0;
    real ota2_white_rms = 0.0;
    real ota1_flicker_rms = 0.0;
    real ota2_flicker_rms = 0.0;
    real noise_on = 0.0;

    // Results of the last conversion
    bit bits[MAX_CLOCKS];
    longint total;
    int code;
    bit ovr;
    real v1;
    real v2;

    longint unsigned state = 64'h9e3779b97f4a7c15;

    function automatic real b_nominal();
        return cs1 / ci1;
    endfunction

    function automatic real c1_nominal();
        return cs2 / ci2;
    endfunction

    // Gain tables
    // Linear in between and held flat beyond the ends. An empty table is an
    // infinite gain.
    function automatic real ota1_gain(input real volts);
        if (gain1_points == 0) return 1.0e30;
        if (volts <= gain1_volts[0]) return gain1[0];
        for (int i = 1; i < gain1_points; i++)
            if (volts <= gain1_volts[i])
                return gain1[i - 1] + (gain1[i] - gain1[i - 1]) * (volts - gain1_volts[i - 1])
                       / (gain1_volts[i] - gain1_volts[i - 1]);
        return gain1[gain1_points - 1];
    endfunction

    function automatic real ota2_gain(input real volts);
        if (gain2_points == 0) return 1.0e30;
        if (volts <= gain2_volts[0]) return gain2[0];
        for (int i = 1; i < gain2_points; i++)
            if (volts <= gain2_volts[i])
                return gain2[i - 1] + (gain2[i] - gain2[i - 1]) * (volts - gain2_volts[i - 1])
                       / (gain2_volts[i] - gain2_volts[i - 1]);
        return gain2[gain2_points - 1];
    endfunction

    // Input-referred step error of the first integrator against V1 at the start of the step
    function automatic real v1_error(input real volts);
        return v1_linear * volts + v1_square * volts * volts;
    endfunction

    // V1 as the output shows it, from the charge on Ci1; the difference cancels from one
    // clock to the next, so it only matters where V1 is read
    function automatic real v1_seen(input real charge);
        return charge + v1_cube * charge * charge * charge;
    endfunction

    // Seeded normal draws
    // xorshift64* into Box-Muller, so the stream is the same in every simulator.
    function automatic real uniform();
        state = state ^ (state >> 12);
        state = state ^ (state << 25);
        state = state ^ (state >> 27);
        return (real'((state * 64'h2545f4914f6cdd1d) >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real normal();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
    endfunction

    task automatic seed(input longint unsigned value);
        state = value * 64'h9e3779b97f4a7c15 + 64'h632be59bd9b4e019;
        if (state == 0) state = 64'h9e3779b97f4a7c15;
        repeat (4) void'(uniform());
    endtask

    // Scaling, as in adc_digital
    // code + 2048 = floor((4096 (D + C) + C) / 2C), saturated at 4095 with ovr, and ovr
    // also at the floor of D.
    task automatic decimate(input int clocks);
        longint c;
        longint offset_code;
        c = longint'(clocks) * (clocks - 1) / 2;
        total = 0;
        for (int k = 0; k <= clocks - 2; k++) total += (clocks - 1 - k) * (bits[k] ? 1 : -1);
        offset_code = ((total + c) * 4096 + c) / (2 * c);
        ovr = offset_code > 4095;
        code = ovr ? 2047 : int'(offset_code) - 2048;

        // Negative over-range: d[0] is forced, so D never falls below -C + 2(N-1)
        if (total <= 2 * (clocks - 1) - c) ovr = 1;
    endtask

    // Unrounded estimate in LSB, from D and the second integrator's residue
    // u/Vref = D/C + V2[N] / (c1 b Vref C) holds exactly in the ideal loop.
    function automatic real estimate_lsb(input int clocks);
        real c;
        c = real'(clocks) * (clocks - 1) / 2.0;
        return 2048.0 * (real'(total) / c + v2 / (c1_nominal() * b_nominal() * vref * c));
    endfunction

    // One conversion of u (in units of Vref)
    task automatic convert(input real u, input int clocks);
        real kt;
        real sample1_rms;
        real sample2_rms;
        real flicker1;
        real flicker2;
        real y;
        real d;
        real x;
        real charge1;
        real b;
        real c1;

        b = b_nominal();
        c1 = c1_nominal();
        kt = BOLTZMANN * (temperature + 273.15);

        // kT/C of the sampling capacitor in p1 and again in p2 (differential, so 2 kT/C each),
        // with the OTA's white noise over its noise bandwidth
        sample1_rms = $sqrt(2.0 * (2.0 * kt / cs1) + ota1_white_rms * ota1_white_rms);
        sample2_rms = $sqrt(2.0 * (2.0 * kt / cs2) + ota2_white_rms * ota2_white_rms);
        flicker1 = noise_on != 0.0 ? ota1_flicker_rms * normal() : 0.0;
        flicker2 = noise_on != 0.0 ? ota2_flicker_rms * normal() : 0.0;

        v1 = v1_start;
        charge1 = v1_start - v1_cube * v1_start * v1_start * v1_start;
        v2 = v2_start;
        for (int k = 0; k < clocks; k++) begin
            // Summer and comparator
            y = summer_gain * (a1 * v1 + a2 * v2) + comparator_offset;
            bits[k] = (k == 0) || (y >= 0.0);
            d = bits[k] ? 1.0 : -1.0;

            // First integrator
            x = u * vref + offset1 + injection1 + v1_error(v1) + flicker1 - d * vref;
            if (noise_on != 0.0) x += sample1_rms * normal();
            charge1 = charge1 - b * v1 / ota1_gain(v1)
                      + transfer1 * b * (1.0 + transfer1_slope * (x < 0.0 ? -x : x)) * x;

            // Second integrator
            x = v1 + offset2 + flicker2;
            if (noise_on != 0.0) x += sample2_rms * normal();
            v2 = v2 - c1 * v2 / ota2_gain(v2) + transfer2 * c1 * x;

            v1 = v1_seen(charge1);
        end
        decimate(clocks);
    endtask

    // Parameters
    // One "name value" pair a line; the gain tables take "gain1 volts gain" lines in
    // rising order of volts. An unknown name or a short line stops the run.
    task automatic load(input string path);
        int fd;
        int fields;
        string line;
        string name;
        real value;
        real extra;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open %s", path);
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            if (line.len() < 2 || line.substr(0, 0) == "#") continue;
            // Simulators differ in what $sscanf returns for a short line, so the format
            // follows the name
            name = "";
            if ($sscanf(line, "%s", name) != 1) $fatal(1, "%s: unreadable line: %s", path, line);
            if (name == "gain1" || name == "gain2") begin
                fields = $sscanf(line, "%s %f %f", name, value, extra);
                if (fields != 3) $fatal(1, "%s: %s needs volts and gain", path, name);
                if (name == "gain1") begin
                    if (gain1_points == MAX_TABLE) $fatal(1, "%s: gain1 table too long", path);
                    gain1_volts[gain1_points] = value;
                    gain1[gain1_points] = extra;
                    gain1_points++;
                end else begin
                    if (gain2_points == MAX_TABLE) $fatal(1, "%s: gain2 table too long", path);
                    gain2_volts[gain2_points] = value;
                    gain2[gain2_points] = extra;
                    gain2_points++;
                end
            end else begin
                fields = $sscanf(line, "%s %f", name, value);
                if (fields != 2) $fatal(1, "%s: unreadable line: %s", path, line);
                case (name)
                    "vref": vref = value;
                    "cs1": cs1 = value;
                    "ci1": ci1 = value;
                    "cs2": cs2 = value;
                    "ci2": ci2 = value;
                    "a1": a1 = value;
                    "a2": a2 = value;
                    "summer_gain": summer_gain = value;
                    "transfer1": transfer1 = value;
                    "transfer1_slope": transfer1_slope = value;
                    "transfer2": transfer2 = value;
                    "offset1": offset1 = value;
                    "injection1": injection1 = value;
                    "v1_linear": v1_linear = value;
                    "v1_square": v1_square = value;
                    "v1_cube": v1_cube = value;
                    "offset2": offset2 = value;
                    "v1_start": v1_start = value;
                    "v2_start": v2_start = value;
                    "comparator_offset": comparator_offset = value;
                    "temperature": temperature = value;
                    "ota1_white_rms": ota1_white_rms = value;
                    "ota2_white_rms": ota2_white_rms = value;
                    "ota1_flicker_rms": ota1_flicker_rms = value;
                    "ota2_flicker_rms": ota2_flicker_rms = value;
                    default: $fatal(1, "%s: unknown parameter %s", path, name);
                endcase
            end
        end
        $fclose(fd);
    endtask

endmodule
