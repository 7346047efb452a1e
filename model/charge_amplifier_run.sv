// hosta-charge model run

`timescale 1ns / 1ps

module charge_amplifier_run;

  parameter integer RANGE = 0;
  parameter real VR_V = 0.9;
  parameter real C2_FF = 750.0;
  parameter real C2X_FF = 750.0;
  parameter real A_DC = 3000.0;
  parameter real A3_PER_V2 = 0.0;
  parameter real BETA = 0.19;
  parameter real GBW_HZ = 30.0e6;
  parameter real PERIOD_NS = 2000.0;
  parameter real NONOVERLAP_NS = 30.0;
  parameter real STROBE_LEAD_NS = 6.0;
  parameter real DVICM_V = 0.0;
  parameter real VINJ_V = 0.0;
  parameter real NOISE_V = 0.0;
  parameter integer SEED = 1;
  localparam real HALF_NS = PERIOD_NS / 2.0;

  logic clk = 1'b1;
  logic en = 1'b0;
  real delta_c_ff = 0.0;
  real outp, outn;
  logic sample;
  integer stimulus, output_file, count, samples;
  string stimulus_path, output_path;
  real next_ff;

  charge_amplifier #(.RANGE(RANGE), .VR_V(VR_V), .C2_FF(C2_FF), .C2X_FF(C2X_FF), .A_DC(A_DC),
                     .A3_PER_V2(A3_PER_V2), .BETA(BETA), .GBW_HZ(GBW_HZ), .PERIOD_NS(PERIOD_NS),
                     .NONOVERLAP_NS(NONOVERLAP_NS), .STROBE_LEAD_NS(STROBE_LEAD_NS),
                     .DVICM_V(DVICM_V), .VINJ_V(VINJ_V), .NOISE_V(NOISE_V), .SEED(SEED)) dut (
    .clk(clk), .en(en), .delta_c_ff(delta_c_ff), .outp(outp), .outn(outn), .sample(sample));

  always #(HALF_NS) clk = ~clk;

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("output=%s", output_path)) begin
      $display("model run: give +stimulus=FILE and +output=FILE");
      $fatal(1);
    end
    stimulus = $fopen(stimulus_path, "r");
    output_file = $fopen(output_path, "w");
    if (stimulus == 0 || output_file == 0) begin
      $display("model run: cannot open %s or %s", stimulus_path, output_path);
      $fatal(1);
    end
    $fdisplay(output_file, "dc_ff vod_v");

    // enable in the first reset phase
    #(HALF_NS / 2);
    en = 1'b1;

    // one dC a cycle, set in the reset phase and read at the strobe
    samples = 0;
    while (!$feof(stimulus)) begin
      count = $fscanf(stimulus, "%f\n", next_ff);
      if (count == 1) begin
        delta_c_ff = next_ff;
        @(negedge sample);
        $fdisplay(output_file, "%.9e %.12e", next_ff, outp - outn);
        samples = samples + 1;
      end else if (!$feof(stimulus)) begin
        $display("model run: unreadable stimulus line after %0d samples", samples);
        $fatal(1);
      end
    end
    $fclose(output_file);
    $display("model run: %0d samples", samples);
    $finish;
  end

endmodule
