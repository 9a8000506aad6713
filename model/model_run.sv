// Runs adc_loop on a list of inputs, or on a uniform grid, and writes one line a conversion
`timescale 1ns / 1ps

module model_run;

    adc_loop loop ();

    string params_path;
    string inputs_path;
    string out_path;
    int clocks = 256;
    longint seed = -1;
    int repeats = 1;
    bit with_bits;
    real grid_start;
    real grid_step;
    int grid_count = 0;

    int out;

    task automatic write_conversion(input real u);
        $fwrite(out, "%.12g %0d %0d %0d %.9f", u, loop.total, loop.code, loop.ovr,
                loop.estimate_lsb(clocks));
        if (with_bits)
            for (int k = 0; k < clocks; k++) $fwrite(out, " %0d", loop.bits[k]);
        $fwrite(out, "\n");
    endtask

    task automatic run_one(input real u);
        for (int r = 0; r < repeats; r++) begin
            loop.convert(u, clocks);
            write_conversion(u);
        end
    endtask

    initial begin
        int fd;
        int count;
        real u;
        string line;

        if ($value$plusargs("params=%s", params_path)) loop.load(params_path);
        void'($value$plusargs("clocks=%d", clocks));
        void'($value$plusargs("repeats=%d", repeats));
        with_bits = $test$plusargs("bits");
        if ($value$plusargs("seed=%d", seed)) begin
            loop.seed(seed);
            loop.noise_on = 1.0;
        end
        if (clocks < 2 || clocks > loop.MAX_CLOCKS) $fatal(1, "clocks out of range: %0d", clocks);
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no +out=FILE");
        out = $fopen(out_path, "w");
        if (out == 0) $fatal(1, "cannot write %s", out_path);

        if ($value$plusargs("grid_count=%d", grid_count)) begin
            if (!$value$plusargs("grid_start=%f", grid_start) ||
                !$value$plusargs("grid_step=%f", grid_step))
                $fatal(1, "a grid needs +grid_start and +grid_step");
            for (int i = 0; i < grid_count; i++) run_one(grid_start + i * grid_step);
        end else begin
            if (!$value$plusargs("inputs=%s", inputs_path)) $fatal(1, "no +inputs=FILE");
            fd = $fopen(inputs_path, "r");
            if (fd == 0) $fatal(1, "cannot open %s", inputs_path);
            count = 0;
            while (!$feof(fd)) begin
                line = "";
                if ($fgets(line, fd) == 0) break;
                if (line.len() < 1 || line == "\n") continue;
                if ($sscanf(line, "%f", u) != 1) $fatal(1, "%s: unreadable input: %s", inputs_path, line);
                run_one(u);
                count++;
            end
            $fclose(fd);
        end

        $fclose(out);
        $finish;
    end

endmodule
