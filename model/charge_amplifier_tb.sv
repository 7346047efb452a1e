// hosta-charge model testbench

`timescale 1ns / 1ps

module charge_amplifier_tb;

  localparam real HALF_NS = 1000.0;
  localparam real VR_V = 0.9;
  localparam real C2_FF = 750.0;
  localparam real A_DC = 3000.0;
  localparam real BETA = 0.19;
  localparam real FULL_SCALE_V = 2.0 * VR_V * 200.0 / C2_FF / (1.0 + 1.0 / (A_DC * BETA));

  logic clk = 1'b1;
  logic en = 1'b0;
  real delta_c_ff = 0.0;
  real outp, outn;
  logic sample;
  integer failures = 0;
  integer checks = 0;
  bit enabled = 1'b0;

  charge_amplifier #(.VR_V(VR_V), .C2_FF(C2_FF), .A_DC(A_DC), .BETA(BETA)) dut (
    .clk(clk), .en(en), .delta_c_ff(delta_c_ff), .outp(outp), .outn(outn), .sample(sample));

  always #(HALF_NS) clk = ~clk;

  // flag any unknown output once en is high
  always @(clk or sample or outp or outn) begin
    if (enabled) begin
      checks = checks + 1;
      if ($isunknown(sample) || outp != outp || outn != outn) begin
        $display("FAIL: unknown output at %0t ns (sample %b, outp %f, outn %f)", $time, sample, outp, outn);
        failures = failures + 1;
      end
    end
  end

  // compare one sample with its expected value at the strobe's fall
  task automatic expect_sample(input real expected, input real tolerance, input string name);
    real vod;
    @(negedge sample);
    vod = outp - outn;
    if (vod - expected > tolerance || expected - vod > tolerance) begin
      $display("FAIL: %s: vod %.6f V, expected %.6f V", name, vod, expected);
      failures = failures + 1;
    end else begin
      $display("pass: %s: vod %.6f V", name, vod);
    end
  endtask

  initial begin
    // hold the channel off for two cycles, then enable it mid-p1
    #(4.5 * HALF_NS);
    en = 1'b1;
    enabled = 1'b1;
    #1;
    if ($isunknown(sample) || sample !== 1'b0) begin
      $display("FAIL: sample is %b in the first reset phase", sample);
      failures = failures + 1;
    end

    // full scale in both directions, then zero
    delta_c_ff = 200.0;
    expect_sample(FULL_SCALE_V, 1.0e-9, "+200 fF");
    delta_c_ff = -200.0;
    expect_sample(-FULL_SCALE_V, 1.0e-9, "-200 fF");
    delta_c_ff = 0.0;
    expect_sample(0.0, 0.0, "0 fF");

    // outputs sit at the common mode in the reset phase
    @(posedge clk);
    #(HALF_NS / 2);
    if (outp != 0.9 || outn != 0.9) begin
      $display("FAIL: reset phase outputs %f, %f", outp, outn);
      failures = failures + 1;
    end

    // disable again: no strobe while en is low
    en = 1'b0;
    repeat (2) @(negedge clk);
    if (sample !== 1'b0) begin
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
