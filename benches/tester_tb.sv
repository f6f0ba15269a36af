`timescale 1ns / 1ps

module tester_tb;

    parameter real IBASE_UA   = 13.6;
    parameter real ILSB_UA    = 0.42;
    parameter real IVDD_UA    = 2.5;
    parameter real QSTAGE_FC  = 10.0;
    parameter real LATENCY_NS = 0.9;

    localparam int WIDTH = 16;

    logic             clk = 1'b0;
    logic             rst_n = 1'b0;
    logic             init = 1'b1;
    logic             test = 1'b0;
    logic [4:0]       code = '0;
    logic             start = 1'b0;
    logic             shift = 1'b0;
    logic [WIDTH-1:0] window = '0;
    logic             ph1, ph2, rclk, busy, done, sdo;

    real    half_period_ns = 10.0;
    integer checks = 0;
    integer failures = 0;

    hawburstclock #(
        .IBASE_UA(IBASE_UA), .ILSB_UA(ILSB_UA), .IVDD_UA(IVDD_UA),
        .QSTAGE_FC(QSTAGE_FC), .LATENCY_NS(LATENCY_NS)
    ) ip (
        .strobe(1'b1), .init(init), .test(test), .code(code),
        .ph1(ph1), .ph2(ph2), .rclk(rclk)
    );

    hbc_tester #(.WIDTH(WIDTH)) tester (
        .clk(clk), .rst_n(rst_n), .rclk(rclk), .start(start), .window(window),
        .shift(shift), .busy(busy), .done(done), .sdo(sdo)
    );

    always #(half_period_ns) clk = ~clk;

    function automatic real ring_ghz(input integer trim);
        return (IBASE_UA + trim * ILSB_UA + IVDD_UA) / (14.0 * QSTAGE_FC);
    endfunction

    // one measurement as the tester makes it
    task automatic measure(input integer trim, input integer cycles, input real period_ns, input integer mode);
        integer           waited;
        logic [WIDTH-1:0] count;
        real              expected, error;

        @(negedge clk);
        half_period_ns = period_ns / 2.0;
        code = trim[4:0];
        test = mode[0];
        window = cycles[WIDTH-1:0];
        #2000;

        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;

        waited = 0;
        while (!done && waited < cycles + 16) begin
            @(negedge clk);
            waited = waited + 1;
        end

        count = '0;
        for (int bit_index = 0; bit_index < WIDTH; bit_index++) begin
            count = {count[WIDTH-2:0], sdo};
            shift = 1'b1;
            @(negedge clk);
            shift = 1'b0;
        end

        expected = mode ? cycles * period_ns * ring_ghz(trim) / 32.0 : 0.0;
        error = count - expected;
        checks = checks + 1;
        if (!done || $isunknown(count) || error > 1.0 || error < -1.0 || (!mode && count != 0)) begin
            failures = failures + 1;
            $display("check %0d: FAIL code %0d window %0d reference %0.3f ns test %0d: count %0d, expected %0.3f, done %b",
                     checks, trim, cycles, period_ns, mode, count, expected, done);
        end else begin
            $display("check %0d: pass code %0d window %0d reference %0.3f ns test %0d: count %0d, expected %0.3f",
                     checks, trim, cycles, period_ns, mode, count, expected);
        end
    endtask

    initial begin : run
        string  path;
        integer file, trim, cycles, mode, fields;
        real    period_ns;

        if (!$value$plusargs("measure=%s", path)) begin
            $display("tester_tb: no +measure file given");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("tester_tb: cannot open %s", path);
            $finish;
        end

        // reset and init
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        #100 init = 1'b0;
        #100;

        while (!$feof(file)) begin
            fields = $fscanf(file, "%d %d %f %d\n", trim, cycles, period_ns, mode);
            if (fields == 4)
                measure(trim, cycles, period_ns, mode);
            else if (fields != -1) begin
                $display("tester_tb: unreadable line in %s", path);
                $finish;
            end
        end
        $fclose(file);

        $display("tester_tb: checks %0d failures %0d", checks, failures);
        $finish;
    end

endmodule
