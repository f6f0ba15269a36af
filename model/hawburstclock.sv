`timescale 1ns / 1fs

// Simulation model: real-valued delays, waits and disables, so it is not synthesisable.
// The defaults are the typical corner's fit, with the charge that gives its trim code (11,
// 158.9 MHz) when TFIXED_NS is 0, so that f = I / (14 QSTAGE_FC) holds at the defaults.
module hawburstclock #(
    parameter real IBASE_UA = 1.76,
    parameter real ILSB_UA = 0.222,
    parameter real IVDD_UA = 5.83,
    parameter real QSTAGE_FC = 4.51,
    parameter real LATENCY_NS = 0.72,

    // share of a stage delay that the starve current does not set
    parameter real TFIXED_NS = 0.0,

    // supply and temperature of the run, and those at which the terms above were fitted
    parameter real VDD_V = 1.2,
    parameter real TEMP_C = 27.0,
    parameter real VDD_FIT_V = 1.2,
    parameter real TEMP_FIT_C = 27.0,

    // drift terms
    parameter real CURRENT_TC_PPM = 0.0,
    parameter real CHARGE_VDD_EXP = 0.0,
    parameter real CHARGE_TC_PPM = 0.0
) (
    input strobe,
    input init,
    input test,
    input [4:0] code,
    output logic ph1,
    output logic ph2,
    output rclk
);

  // ring current, stage charge and stage delay (fC over uA is ns)
  function automatic real current_ua(input [4:0] trim);
    return (IBASE_UA + trim * ILSB_UA + IVDD_UA * VDD_V / VDD_FIT_V)
        * (1.0 + 1.0e-6 * CURRENT_TC_PPM * (TEMP_C - TEMP_FIT_C));
  endfunction

  function automatic real charge_fc();
    return QSTAGE_FC * (VDD_V / VDD_FIT_V) ** CHARGE_VDD_EXP
        * (1.0 + 1.0e-6 * CHARGE_TC_PPM * (TEMP_C - TEMP_FIT_C));
  endfunction

  function automatic real stage_delay_ns(input [4:0] trim);
    return charge_fc() / current_ua(trim) + TFIXED_NS;
  endfunction

  function automatic real later(input real first, input real second);
    return first > second ? first : second;
  endfunction

  // Johnson counter, unknown until init
  logic [15:0] count = 'x;
  wire run = count[0] | count[15];
  assign rclk = count[0] & test;

  // trigger and test latch
  logic armed = 'x;
  logic start = 'x;
  logic test_s;
  logic idle = 1'b1;
  real start_ns = 0.0;
  wire en = start | run | test_s;

  task automatic clear_or_arm();
    if (init === 1'b1) begin
      count = '0;
      armed = 1'b0;
      start = 1'b0;
      if (idle) {ph1, ph2} = 2'b00;
    end else if (strobe === 1'b1 && run === 1'b0 && start === 1'b0) begin
      armed = 1'b1;
    end
  endtask

  // an init held from time 0 gives no event
  initial #0 clear_or_arm();
  always @(init or strobe or run or start) clear_or_arm();

  always @(negedge strobe)
    if (armed === 1'b1 && init === 1'b0) begin
      armed = 1'b0;
      start = 1'b1;
      start_ns = $realtime;
    end

  initial #0 test_s = test;
  always @(test or idle) if (idle) test_s = test;

  // Ring in stage delays td from ph1's rise: ph1 high 4 td, ph2 high from 7 to 11 td, period
  // 14 td. The counter clocks at ph2's rise (node a). rest_ns is when a ring stopped there may
  // next raise ph1: its last wave reaches the NAND 7 td after that rise.
  real rest_ns = 0.0;

  always begin : ring
    real td;
    wait (en === 1'b1);
    idle = 1'b0;
    #(later($realtime + LATENCY_NS, rest_ns) - $realtime);
    forever begin
      td = stage_delay_ns(code);
      ph1 = 1'b1;
      #(4.0 * td) ph1 = 1'b0;
      #(3.0 * td) ph2 = 1'b1;
      if (init === 1'b0) count = {count[14:0], ~count[15]};
      if (count[0] | count[15]) start = 1'b0;
      test_s = test;
      rest_ns = $realtime + 7.0 * td;
      #(4.0 * td) ph2 = 1'b0;

      // en is sampled as the last wave reaches the NAND, 6 td after ph2 rose; a start in the
      // drain raises ph1 one latency after its strobe, or at the period if that is later
      #(2.0 * td);
      if (en !== 1'b1) break;
      if (run !== 1'b1 && test_s !== 1'b1) #(later(start_ns + LATENCY_NS, rest_ns) - $realtime);
      else #(td);
    end
    idle = 1'b1;
  end

  // init stops the ring at once; the drain still delays the next burst
  always @(posedge init) begin
    if (!idle) rest_ns = $realtime + 7.0 * stage_delay_ns(code);
    disable ring;
    ph1 = 1'b0;
    ph2 = 1'b0;
    idle = 1'b1;
  end

endmodule
