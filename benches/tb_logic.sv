// Logic bench: adc_digital, as RTL or as gates, against the model's bit streams
`timescale 1ns / 1ps

module tb_logic;

    localparam int N = 256;
    localparam int SUM_W = 16;

    logic clk = 1'b0;
    logic rst_n;
    logic start = 1'b0;
    logic d = 1'b1;
    wire rst_l;
    wire en_l;
    wire done;
    wire ovr;
    wire [11:0] code;
    wire [SUM_W-1:0] sum;

    adc_digital dut (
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

    // Comparator latch
    // We model the converter's SR latch: preset to +1 while rst_l is high, and strobed
    // on the falling edge once en_l is high, with the new bit out 2 ns after the edge.
    // d[0] is therefore never taken from the stream, as the analog core forces it.
    logic [N-1:0] stream = '0;
    int next_bit = 1;

    always @(negedge clk) begin
        if (rst_l === 1'b1) begin
            d <= #2 1'b1;
            next_bit = 1;
        end else if (en_l === 1'b1) begin
            d <= #2 next_bit < N ? stream[next_bit] : 1'bx;
            next_bit++;
        end
    end

    // Unknown outputs after reset
    // Sampled in the middle of each clock phase from the release of rst_n on.
    wire [31:0] outputs = {rst_l, en_l, done, ovr, code, sum};
    logic [31:0] ever_unknown = '0;
    bit released = 1'b0;

    initial begin
        #250;
        forever begin
            if (released)
                for (int i = 0; i < 32; i++)
                    if ($isunknown(outputs[i])) ever_unknown[i] = 1'b1;
            #500;
        end
    end

    // Cases
    string path;
    int file;
    int fields;
    int expected_sum;
    int expected_code;
    int expected_ovr;
    logic [N-1:0] bits;
    int cases = 0;
    int failures = 0;
    bit got_done;

    initial begin
        if (!$value$plusargs("cases=%s", path)) $fatal(1, "tb_logic: no +cases=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "tb_logic: can't open %s", path);

        // rst_n starts unknown, as a bridge first drives it, and is held low for 20 us
        #1 rst_n = 1'b0;
        #20000 rst_n = 1'b1;
        released = 1'b1;
        repeat (3) @(negedge clk);

        forever begin
            fields = $fscanf(file, "%d %d %d %b\n", expected_sum, expected_code, expected_ovr, bits);
            if (fields <= 0) break;
            if (fields != 4) $fatal(1, "tb_logic: %s, case %0d unreadable", path, cases + 1);
            stream = bits;

            start = 1'b1;
            @(negedge clk);
            start = 1'b0;

            got_done = 1'b0;
            for (int clock = 0; clock < N + 8 && !got_done; clock++) begin
                @(negedge clk);
                got_done = done === 1'b1;
            end

            cases++;
            if (!got_done) begin
                failures++;
                $display("case %0d: no done", cases);
            end else if (sum !== SUM_W'(expected_sum) || code !== 12'(expected_code)
                         || ovr !== expected_ovr[0]) begin
                failures++;
                $display("case %0d: sum %0d code %0d ovr %b, model %0d %0d %0d", cases,
                         $signed(sum), $signed(code), ovr, expected_sum, expected_code,
                         expected_ovr);
            end
            @(negedge clk);
        end

        $fclose(file);
        $display("logic_summary cases %0d failures %0d unknown %0d", cases, failures,
                 $countones(ever_unknown));
        $finish;
    end

endmodule
