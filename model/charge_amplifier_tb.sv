// hosta-charge model testbench

`timescale 1ns / 1ps

module charge_amplifier_tb;

  localparam real PI = 3.141592653589793;
  localparam real HALF_NS = 1000.0;
  localparam real SLOW_HALF_NS = 4000.0;
  localparam real VR_V = 0.9;
  localparam real C2_FF = 750.0;
  localparam real C2X_FF = 750.0;
  localparam real A_DC = 3000.0;
  localparam real BETA = 0.19;
  localparam real BETA_HIGH = 0.32;
  localparam real A3_PER_V2 = 0.05;
  localparam real SLOW_GBW_HZ = 1.0e6;

  // expected outputs, from the transfer equation written out again
  localparam real GAIN_LOW = 1.0 / (1.0 + 1.0 / (A_DC * BETA));
  localparam real GAIN_HIGH = 1.0 / (1.0 + 1.0 / (A_DC * BETA_HIGH));
  localparam real FULL_SCALE_V = 2.0 * VR_V * 200.0 / C2_FF * GAIN_LOW;
  localparam real FULL_SCALE_HIGH_V = 2.0 * VR_V * 400.0 / (C2_FF + C2X_FF) * GAIN_HIGH;
  localparam real CUBIC_PER_V2 = A3_PER_V2 * GAIN_LOW / BETA;
  localparam real TAU_NS = 1.0e9 / (2.0 * PI * BETA * SLOW_GBW_HZ);
  localparam real SETTLED_2US = 1.0 - $exp(-(1000.0 - 36.0) / TAU_NS);
  localparam real SETTLED_8US = 1.0 - $exp(-(4000.0 - 36.0) / TAU_NS);

  logic clk = 1'b1;
  logic slow_clk = 1'b1;
  logic en = 1'b0;
  real dc_low = 0.0, dc_high = 0.0, dc_cubic = 0.0, dc_short = 0.0, dc_slow = 0.0;
  real outp_low, outn_low, outp_high, outn_high, outp_cubic, outn_cubic;
  real outp_short, outn_short, outp_slow, outn_slow;
  logic sample_low, sample_high, sample_cubic, sample_short, sample_slow;
  integer failures = 0;
  integer checks = 0;
  bit enabled = 1'b0;

  // low range, high range, the cubic term, and the settling at two periods
  charge_amplifier #(.VR_V(VR_V), .C2_FF(C2_FF), .A_DC(A_DC), .BETA(BETA)) dut_low (
    .clk(clk), .en(en), .delta_c_ff(dc_low), .outp(outp_low), .outn(outn_low), .sample(sample_low));
  charge_amplifier #(.RANGE(1), .VR_V(VR_V), .C2_FF(C2_FF), .C2X_FF(C2X_FF), .A_DC(A_DC),
                     .BETA(BETA_HIGH)) dut_high (
    .clk(clk), .en(en), .delta_c_ff(dc_high), .outp(outp_high), .outn(outn_high), .sample(sample_high));
  charge_amplifier #(.VR_V(VR_V), .C2_FF(C2_FF), .A_DC(A_DC), .A3_PER_V2(A3_PER_V2), .BETA(BETA)) dut_cubic (
    .clk(clk), .en(en), .delta_c_ff(dc_cubic), .outp(outp_cubic), .outn(outn_cubic), .sample(sample_cubic));
  charge_amplifier #(.VR_V(VR_V), .C2_FF(C2_FF), .A_DC(A_DC), .BETA(BETA), .GBW_HZ(SLOW_GBW_HZ)) dut_short (
    .clk(clk), .en(en), .delta_c_ff(dc_short), .outp(outp_short), .outn(outn_short), .sample(sample_short));
  charge_amplifier #(.VR_V(VR_V), .C2_FF(C2_FF), .A_DC(A_DC), .BETA(BETA), .GBW_HZ(SLOW_GBW_HZ),
                     .PERIOD_NS(2.0 * SLOW_HALF_NS)) dut_slow (
    .clk(slow_clk), .en(en), .delta_c_ff(dc_slow), .outp(outp_slow), .outn(outn_slow), .sample(sample_slow));

  always #(HALF_NS) clk = ~clk;
  always #(SLOW_HALF_NS) slow_clk = ~slow_clk;

  // flag any unknown or NaN output once en is high
  function automatic bit invalid(input logic strobe, input real positive, input real negative);
    return $isunknown(strobe) || positive != positive || negative != negative;
  endfunction

  always @(clk or slow_clk or outp_low or outn_low or outp_high or outn_high or outp_cubic or outn_cubic
           or outp_short or outn_short or outp_slow or outn_slow) begin
    if (enabled) begin
      checks = checks + 1;
      if (invalid(sample_low, outp_low, outn_low) || invalid(sample_high, outp_high, outn_high)
          || invalid(sample_cubic, outp_cubic, outn_cubic) || invalid(sample_short, outp_short, outn_short)
          || invalid(sample_slow, outp_slow, outn_slow)) begin
        $display("FAIL: unknown output at %0t ns", $time);
        failures = failures + 1;
      end
    end
  end

  // compare one sample with its expected value
  task automatic expect_value(input real vod, input real expected, input real tolerance, input string name);
    if (vod - expected > tolerance || expected - vod > tolerance) begin
      $display("FAIL: %s: vod %.6f V, expected %.6f V", name, vod, expected);
      failures = failures + 1;
    end else begin
      $display("pass: %s: vod %.6f V", name, vod);
    end
  endtask

  function automatic real compressed(input real linear);
    return linear - CUBIC_PER_V2 * linear * linear * linear;
  endfunction

  initial begin
    // hold the channel off for two cycles, then enable it mid-p1
    #(4.5 * HALF_NS);
    en = 1'b1;
    enabled = 1'b1;
    #1;
    if ($isunknown(sample_low) || sample_low !== 1'b0) begin
      $display("FAIL: sample is %b in the first reset phase", sample_low);
      failures = failures + 1;
    end

    fork
      begin
        // full scale in both directions in each range, the cubic, a short transfer
        dc_low = 200.0;
        dc_high = 400.0;
        dc_cubic = 200.0;
        dc_short = 200.0;
        @(negedge sample_low);
        expect_value(outp_low - outn_low, FULL_SCALE_V, 1.0e-9, "low range, +200 fF");
        expect_value(outp_high - outn_high, FULL_SCALE_HIGH_V, 1.0e-9, "high range, +400 fF");
        expect_value(outp_cubic - outn_cubic, compressed(FULL_SCALE_V), 1.0e-9, "cubic, +200 fF");
        expect_value(outp_short - outn_short, FULL_SCALE_V * SETTLED_2US, 1.0e-9, "2 us period, +200 fF");

        dc_low = -200.0;
        dc_high = -400.0;
        dc_cubic = -200.0;
        @(negedge sample_low);
        expect_value(outp_low - outn_low, -FULL_SCALE_V, 1.0e-9, "low range, -200 fF");
        expect_value(outp_high - outn_high, -FULL_SCALE_HIGH_V, 1.0e-9, "high range, -400 fF");
        expect_value(outp_cubic - outn_cubic, compressed(-FULL_SCALE_V), 1.0e-9, "cubic, -200 fF");

        dc_low = 0.0;
        dc_high = 0.0;
        dc_cubic = 100.0;
        @(negedge sample_low);
        expect_value(outp_low - outn_low, 0.0, 0.0, "low range, 0 fF");
        expect_value(outp_high - outn_high, 0.0, 0.0, "high range, 0 fF");
        expect_value(outp_cubic - outn_cubic, compressed(FULL_SCALE_V / 2.0), 1.0e-9, "cubic, +100 fF");

        // outputs sit at the common mode in the reset phase
        @(posedge clk);
        #(HALF_NS / 2);
        if (outp_low != 0.9 || outn_low != 0.9 || outp_high != 0.9 || outn_high != 0.9) begin
          $display("FAIL: reset phase outputs %f, %f, %f, %f", outp_low, outn_low, outp_high, outn_high);
          failures = failures + 1;
        end
      end
      begin
        // the transfer time follows the period
        dc_slow = 200.0;
        @(negedge sample_slow);
        expect_value(outp_slow - outn_slow, FULL_SCALE_V * SETTLED_8US, 1.0e-9, "8 us period, +200 fF");
      end
    join

    // disable again: no strobe while en is low
    en = 1'b0;
    repeat (2) @(negedge clk);
    if (sample_low !== 1'b0 || sample_high !== 1'b0) begin
      $display("FAIL: strobe while en is low");
      failures = failures + 1;
    end

    if (failures != 0 || checks == 0) begin
      $display("model testbench: FAIL, %0d failures in %0d checks", failures, checks);
      $fatal(1);
    end
    $display("model testbench: PASS, %0d checks", checks);
    $finish;
  end

endmodule
