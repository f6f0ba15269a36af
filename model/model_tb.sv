`timescale 1ns / 1fs

// Bursts of the model at every code and in the strobe cases of the specification, one line a
// burst: "burst LABEL code C ph1 N ph2 M freq_mhz F latency_ns L". benches/model.py reads them.
module model_tb;
  parameter real IBASE_UA = 1.76;
  parameter real ILSB_UA = 0.222;
  parameter real IVDD_UA = 5.83;
  parameter real QSTAGE_FC = 4.51;
  parameter real LATENCY_NS = 0.72;
  parameter real TFIXED_NS = 0.0;
  parameter real VDD_V = 1.2;
  parameter real TEMP_C = 27.0;
  parameter real VDD_FIT_V = 1.2;
  parameter real TEMP_FIT_C = 27.0;
  parameter real CURRENT_TC_PPM = 0.0;
  parameter real CHARGE_VDD_EXP = 0.0;
  parameter real CHARGE_TC_PPM = 0.0;
  parameter int TRIM_CODE = 11;

  logic strobe = 1'b0;
  logic init = 1'b1;
  logic test = 1'b0;
  logic [4:0] code = 5'd0;
  wire ph1, ph2, rclk;

  hawburstclock #(
      .IBASE_UA(IBASE_UA),
      .ILSB_UA(ILSB_UA),
      .IVDD_UA(IVDD_UA),
      .QSTAGE_FC(QSTAGE_FC),
      .LATENCY_NS(LATENCY_NS),
      .TFIXED_NS(TFIXED_NS),
      .VDD_V(VDD_V),
      .TEMP_C(TEMP_C),
      .VDD_FIT_V(VDD_FIT_V),
      .TEMP_FIT_C(TEMP_FIT_C),
      .CURRENT_TC_PPM(CURRENT_TC_PPM),
      .CHARGE_VDD_EXP(CHARGE_VDD_EXP),
      .CHARGE_TC_PPM(CHARGE_TC_PPM)
  ) dut (
      .strobe(strobe),
      .init(init),
      .test(test),
      .code(code),
      .ph1(ph1),
      .ph2(ph2),
      .rclk(rclk)
  );

  // edges since the last accepted strobe
  int ph1_edges = 0;
  int ph2_edges = 0;
  int rclk_edges = 0;
  real strobe_ns = 0.0;
  real first_ph1_ns = 0.0;
  real last_ph1_ns = 0.0;

  always @(posedge ph1) begin
    ph1_edges++;
    if (ph1_edges == 1) first_ph1_ns = $realtime;
    last_ph1_ns = $realtime;
  end

  always @(posedge ph2) ph2_edges++;
  always @(posedge rclk) rclk_edges++;

  task automatic report(input string label);
    real freq_mhz;
    freq_mhz = ph1_edges > 1 ? 1.0e3 * (ph1_edges - 1) / (last_ph1_ns - first_ph1_ns) : 0.0;
    $display("burst %s code %0d ph1 %0d ph2 %0d freq_mhz %.6f latency_ns %.6f", label, code,
             ph1_edges, ph2_edges, freq_mhz, first_ph1_ns - strobe_ns);
    ph1_edges = 0;
    ph2_edges = 0;
  endtask

  // a strobe pulse; its fall starts the count of the next burst
  task automatic pulse(input real high_ns);
    strobe = 1'b1;
    #(high_ns) strobe = 1'b0;
    strobe_ns = $realtime;
  endtask

  initial begin
    #20 init = 1'b0;
    #20;

    // one burst at every code, strobes 1 us apart
    for (int trim = 0; trim < 32; trim++) begin
      code = trim[4:0];
      pulse(20.0);
      #980 report("code");
    end

    // trim code: a strobe inside the burst (ignored), the next one 260 ns after the first, and
    // one raised during that burst that falls 1 ns after its last ph2 rise (in the drain)
    code = TRIM_CODE[4:0];
    pulse(20.0);
    wait (ph2_edges == 8);
    strobe = 1'b1;
    #10 strobe = 1'b0;
    #(strobe_ns + 240.0 - $realtime) strobe = 1'b1;
    #20 report("spaced");
    strobe = 1'b0;
    strobe_ns = $realtime;
    wait (ph2_edges == 16);
    strobe = 1'b1;
    wait (ph2_edges == 32);
    #1 report("drained");
    strobe = 1'b0;
    strobe_ns = $realtime;
    #1000 report("after_drain");

    // init during a burst cuts it; the next strobe gives a full one
    pulse(20.0);
    #50 init = 1'b1;
    #10 init = 1'b0;
    #200 report("cut");
    pulse(20.0);
    #1000 report("after_init");

    // tester mode: rclk is the ring over 32; after it, the ring runs on to the hold state
    rclk_edges = 0;
    #20 test = 1'b1;
    #4000;
    $display("test ph1 %0d rclk %0d", ph1_edges, rclk_edges);
    test = 1'b0;
    #1000;
    ph1_edges = 0;
    ph2_edges = 0;
    pulse(20.0);
    #1000 report("after_test");
    $finish;
  end
endmodule
