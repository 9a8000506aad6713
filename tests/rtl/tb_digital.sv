// Self-checking testbench of adc_digital
`timescale 1ns / 1ps

module tb_digital #(
    parameter int N = 256
);

    localparam int C = N * (N - 1) / 2;
    localparam int SUM_W = $clog2(C + 1) + 1;

    logic clk = 1'b0;
    logic rst_n;
    logic start = 1'b0;
    logic d = 1'b1;
    logic rst_l;
    logic en_l;
    logic done;
    logic ovr;
    logic signed [11:0] code;
    logic signed [SUM_W-1:0] sum;

    adc_digital #(
        .N(N)
    ) dut (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .d(d),
        .rst_l(rst_l),
        .en_l(en_l),
        .done(done),
        .ovr(ovr),
        .code(code),
        .sum(sum)
    );

    always #500 clk = ~clk;

    // Bookkeeping
    int passed = 0;
    int failed = 0;
    int case_errors = 0;
    string case_name;

    task automatic begin_case(input string name);
        case_name = name;
        case_errors = 0;
    endtask

    task automatic end_case();
        if (case_errors == 0) passed++;
        else failed++;
    endtask

    task automatic expect_true(input bit condition, input string what);
        if (!condition) begin
            if (case_errors < 5)
                $display("FAIL %s at %0t: %s (rst_l %b en_l %b done %b ovr %b code %0d sum %0d)",
                         case_name, $time, what, rst_l, en_l, done, ovr, code, sum);
            case_errors++;
        end
    endtask

    // Reference model
    bit stream[N];
    int held_code = 0;
    int held_sum = 0;
    bit held_ovr = 1'b0;

    function automatic int reference_sum();
        int total = 0;
        for (int k = 0; k <= N - 2; k++) total += (N - 1 - k) * (stream[k] ? 1 : -1);
        return total;
    endfunction

    function automatic int floor_divide(input longint numerator, input longint denominator);
        longint quotient = numerator / denominator;
        if (numerator % denominator != 0 && numerator < 0) quotient--;
        return int'(quotient);
    endfunction

    function automatic int reference_unclipped(input int total);
        return floor_divide(4096 * longint'(total) + C, 2 * C);
    endfunction

    function automatic int clip(input int value);
        return value > 2047 ? 2047 : value < -2048 ? -2048 : value;
    endfunction

    // Ideal second-order CIFF loop (b = 1/3, c1 = 1/2, a1 = a2) with the first bit forced
    task automatic modulate(input real u);
        real v1 = 0.0;
        real v2 = 0.0;
        real v1_next;
        for (int k = 0; k < N; k++) begin
            stream[k] = (k == 0) || (v1 + v2 >= 0.0);
            v1_next = v1 + (u - (stream[k] ? 1.0 : -1.0)) / 3.0;
            v2 = v2 + 0.5 * v1;
            v1 = v1_next;
        end
    endtask

    // One conversion
    // The task is entered at a falling edge. With chained set, the start was
    // already sampled and we are in reset clock 1. With chain_out set, start is
    // raised in clock N-1 so the next conversion follows the done edge at once.
    // With abort_at >= 0, start is raised in that conversion clock and the task
    // returns in reset clock 1 of the new conversion.
    task automatic convert(input bit chained = 1'b0, input bit chain_out = 1'b0,
                           input int abort_at = -1);
        int total;
        int unclipped;

        if (!chained) begin
            start = 1'b1;
            @(posedge clk);
            @(negedge clk);
            start = 1'b0;
        end

        for (int r = 0; r < 2; r++) begin
            if (r == 1) @(negedge clk);
            d = 1'b1;
            expect_true(rst_l === 1'b1 && en_l === 1'b0, "reset clock levels");
            expect_true(r == 0 || done === 1'b0, "done in reset clock 2");
            expect_true(code === 12'(held_code) && sum === SUM_W'(held_sum) && ovr === held_ovr,
                        "result held in reset");
        end

        for (int k = 0; k < N; k++) begin
            @(negedge clk);
            d = stream[k];
            expect_true(rst_l === 1'b0, "rst_l low in conversion");
            expect_true(en_l === (k >= 1), "en_l masks clock 0 only");
            expect_true(done === 1'b0, "no done while converting");
            expect_true(code === 12'(held_code) && sum === SUM_W'(held_sum) && ovr === held_ovr,
                        "result held while converting");
            if (k == abort_at) begin
                start = 1'b1;
                @(posedge clk);
                @(negedge clk);
                start = 1'b0;
                return;
            end
            if (k == N - 1 && chain_out) start = 1'b1;
        end

        @(negedge clk);
        start = 1'b0;
        total = reference_sum();
        unclipped = reference_unclipped(total);
        held_sum = total;
        held_code = clip(unclipped);
        held_ovr = unclipped != held_code || total <= 2 * (N - 1) - C;
        expect_true(done === 1'b1, "done after clock N-1");
        expect_true(rst_l === 1'b1 && en_l === 1'b0, "levels in done clock");
        expect_true(sum === SUM_W'(total), $sformatf("sum, expected %0d", total));
        expect_true(code === 12'(held_code), $sformatf("code, expected %0d", held_code));
        expect_true(ovr === held_ovr, $sformatf("ovr, expected %0b", held_ovr));
    endtask

    task automatic idle_clocks(input int count);
        repeat (count) begin
            @(negedge clk);
            expect_true(done === 1'b0 && rst_l === 1'b1 && en_l === 1'b0, "idle levels");
            expect_true(code === 12'(held_code) && sum === SUM_W'(held_sum) && ovr === held_ovr,
                        "result held in idle");
        end
    endtask

    task automatic expect_cleared(input string what);
        expect_true(!$isunknown({rst_l, en_l, done, ovr, code, sum}), {what, ", unknown output"});
        expect_true(rst_l === 1'b1 && en_l === 1'b0 && done === 1'b0 && ovr === 1'b0
                    && code === '0 && sum === '0, {what, ", outputs not cleared"});
        held_code = 0;
        held_sum = 0;
        held_ovr = 1'b0;
    endtask

    task automatic dc_case(input real u, input real bound);
        begin_case($sformatf("dc %0.4f", u));
        modulate(u);
        convert();
        if (bound > 0.0)
            expect_true(held_code - 2048.0 * u <= bound && 2048.0 * u - held_code <= bound,
                        $sformatf("code %0d too far from %0.2f", held_code, 2048.0 * u));
        expect_true((held_code >= 0) == (u >= 0.0), "code sign");
        idle_clocks(1);
        end_case();
    endtask

    int seed = 12345;
    real u;

    initial begin
        // Reset with the clock running and the inputs toggling
        // rst_n leaves X at 1 ns, the way a bridge first drives it
        $timeformat(-9, 0, " ns", 0);
        begin_case("reset clears every output");
        #1 rst_n = 1'b0;
        #1;
        expect_cleared("at time zero");
        repeat (20) begin
            @(negedge clk);
            start = $urandom(seed) % 2;
            d = $urandom % 2;
            expect_cleared("while rst_n is low");
        end
        #300 rst_n = 1'b1;
        start = 1'b0;
        d = 1'b1;
        idle_clocks(3);
        end_case();

        // Bit streams with known sums
        begin_case("all +1");
        foreach (stream[k]) stream[k] = 1'b1;
        convert();
        expect_true(held_sum == C && held_code == 2047 && held_ovr, "full scale");
        idle_clocks(2);
        end_case();

        begin_case("all -1");
        foreach (stream[k]) stream[k] = 1'b0;
        convert();
        expect_true(held_sum == -C && held_code == -2048 && held_ovr, "negative full scale");
        idle_clocks(2);
        end_case();

        // The lowest D that the forced first bit allows, and the next one up
        begin_case("+1 then all -1");
        foreach (stream[k]) stream[k] = (k == 0);
        convert();
        expect_true(held_sum == 2 * (N - 1) - C && held_ovr, "floor of D raises ovr");
        expect_true(ovr === 1'b1, "ovr output at the floor");
        idle_clocks(1);
        foreach (stream[k]) stream[k] = (k == 0) || (k == N - 2);
        convert();
        expect_true(held_sum == 2 * (N - 1) - C + 2 && !held_ovr, "one step above the floor");
        expect_true(ovr === 1'b0, "ovr output above the floor");
        idle_clocks(1);
        end_case();

        begin_case("alternating");
        foreach (stream[k]) stream[k] = (k % 2) == 0;
        convert();
        expect_true(held_sum == N / 2, "alternating sum");
        idle_clocks(1);
        end_case();

        begin_case("random streams");
        for (int trial = 0; trial < 40; trial++) begin
            foreach (stream[k]) stream[k] = $urandom % 2;
            convert();
            idle_clocks(trial % 3);
        end
        end_case();

        // DC inputs through the ideal loop
        dc_case(0.0, 1.0);
        dc_case(0.5, 1.0);
        dc_case(-0.5, 1.0);
        dc_case(0.6, 1.0);
        dc_case(-0.6, 1.0);
        dc_case(0.66, 1.0);
        dc_case(-0.66, 1.0);
        for (int trial = 0; trial < 24; trial++) begin
            u = ($urandom % 13201) / 10000.0 - 0.66;
            dc_case(u, 1.0);
        end

        // Over range
        dc_case(0.8, 1.0);
        dc_case(-0.8, 1.0);
        begin_case("dc +1.05 saturates");
        modulate(1.05);
        convert();
        expect_true(held_code == 2047 && held_ovr, "clipped to 2047 with ovr");
        idle_clocks(1);
        end_case();

        // The forced first bit keeps D at 2(N-1) - C or above, so -1.05 reads
        // -2016 (-2005 for N = 192) and is flagged by ovr at that floor.
        begin_case("dc -1.05 flagged at the floor");
        modulate(-1.05);
        convert();
        expect_true(held_sum == 2 * (N - 1) - C && held_code > -2048 && held_ovr,
                    "lowest reachable D with ovr");
        expect_true(N != 256 || held_code == -2016, "code -2016");
        expect_true(ovr === 1'b1, "ovr output");
        idle_clocks(1);
        end_case();

        // Back to back
        begin_case("start on the done edge");
        modulate(0.3);
        convert(.chain_out(1'b1));
        modulate(-0.45);
        convert(.chained(1'b1), .chain_out(1'b1));
        foreach (stream[k]) stream[k] = 1'b1;
        convert(.chained(1'b1));
        expect_true(held_ovr, "ovr after chained full scale");
        modulate(0.2);
        convert();
        expect_true(!held_ovr, "ovr cleared by the next result");
        idle_clocks(2);
        end_case();

        // Restart while busy
        begin_case("start while converting restarts");
        foreach (stream[k]) stream[k] = 1'b1;
        convert(.abort_at(N / 2));
        modulate(-0.25);
        convert(.chained(1'b1));
        idle_clocks(1);
        foreach (stream[k]) stream[k] = 1'b0;
        convert(.abort_at(N - 2));
        foreach (stream[k]) stream[k] = (k % 3) == 0;
        convert(.chained(1'b1));
        idle_clocks(1);
        end_case();

        begin_case("start in reset clock restarts");
        start = 1'b1;
        @(posedge clk);
        @(negedge clk);
        expect_true(rst_l === 1'b1, "reset clock 1");
        @(posedge clk);
        @(negedge clk);
        start = 1'b0;
        modulate(0.1);
        convert(.chained(1'b1));
        idle_clocks(1);
        end_case();

        // Asynchronous clear in mid conversion
        begin_case("rst_n in mid conversion");
        modulate(0.4);
        convert();
        foreach (stream[k]) stream[k] = 1'b1;
        start = 1'b1;
        @(posedge clk);
        @(negedge clk);
        start = 1'b0;
        repeat (40) @(negedge clk);
        #100 rst_n = 1'b0;
        #1;
        expect_cleared("right after rst_n fell");
        @(negedge clk);
        expect_cleared("one clock later");
        rst_n = 1'b1;
        idle_clocks(2);
        modulate(-0.33);
        convert();
        idle_clocks(1);
        end_case();

        // Scaling over every D
        begin_case("scaling over the whole range");
        for (int total = -C; total <= C; total++) begin
            expect_true(dut.scale(SUM_W'(total)) === {reference_unclipped(total) > 2047,
                                                      12'(clip(reference_unclipped(total)))},
                        $sformatf("scaling of D = %0d", total));
        end
        end_case();

        begin_case("widths");
        expect_true($bits(sum) == SUM_W && SUM_W == 16, "sum is 16 bits");
        expect_true($bits(dut.coi.acc1) == $clog2(N) + 1, "acc1 width");
        end_case();

        $display("rtl_digital_%0d: %0d passed, %0d failed", N, passed, failed);
        if (failed != 0) $fatal(1, "rtl_digital_%0d failed", N);
        $finish;
    end

endmodule
