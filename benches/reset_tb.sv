`timescale 1ns / 1ps

module reset_tb;

    localparam int WIDTH = 16;
    localparam int OUTPUTS = 3;

    logic             clk = 1'b0;
    logic             clock_on = 1'b0;
    logic             rst_n = 1'bx;
    logic             rclk = 1'bx;
    logic             start = 1'bx;
    logic             shift = 1'bx;
    logic [WIDTH-1:0] window = 'x;
    logic             busy, done, sdo;

    logic [OUTPUTS-1:0] unknown = '0;
    integer             samples = 0;

    hbc_tester tester (
        .clk(clk), .rst_n(rst_n), .rclk(rclk), .start(start), .window(window),
        .shift(shift), .busy(busy), .done(done), .sdo(sdo)
    );

    always #10 if (clock_on) clk = ~clk;
    always #37 if (rst_n === 1'b1) rclk = ~rclk;

    task automatic sample();
        logic [OUTPUTS-1:0] now;
        now = {$isunknown(busy), $isunknown(done), $isunknown(sdo)};
        if (now != 0)
            $display("reset_tb: unknown at %0t ns: busy %b done %b sdo %b", $time, busy, done, sdo);
        unknown = unknown | now;
        samples = samples + 1;
    endtask

    task automatic sample_cycles(input integer cycles);
        repeat (cycles) begin
            @(negedge clk);
            sample();
        end
    endtask

    initial begin
        // reset asserted with no clock and every input unknown
        #5 rst_n = 1'b0;
        #1 sample();

        // clock running under reset, inputs still unknown
        clock_on = 1'b1;
        sample_cycles(8);

        // inputs driven, release between clock edges
        rclk = 1'b0;
        start = 1'b0;
        shift = 1'b0;
        window = WIDTH'(5);
        @(negedge clk);
        #3 rst_n = 1'b1;
        sample_cycles(8);

        // a measurement, then reset asserted inside the next one
        start = 1'b1;
        sample_cycles(1);
        start = 1'b0;
        sample_cycles(12);
        shift = 1'b1;
        sample_cycles(3);
        shift = 1'b0;
        window = WIDTH'(40);
        start = 1'b1;
        sample_cycles(1);
        start = 1'b0;
        sample_cycles(10);
        #4 rst_n = 1'b0;
        #1 sample();
        sample_cycles(4);
        #2 rst_n = 1'b1;
        sample_cycles(8);

        $display("reset_tb: samples %0d unknown outputs %0d", samples, $countones(unknown));
        $finish;
    end

endmodule
