// hosta-charge real-number model

`timescale 1ns / 1ps

module charge_amplifier #(
  parameter real VR_V = 0.9,          // excitation reference
  parameter real VCM_V = 0.9,         // output common mode
  parameter real C2_FF = 750.0,       // differential feedback capacitance, extracted array
  parameter real A_DC = 3000.0,       // OTA gain at full-scale swing
  parameter real BETA = 0.19,         // feedback factor in the transfer phase
  parameter real GBW_HZ = 30.0e6,     // OTA unity-gain frequency with the transfer-phase load
  parameter real T2_NS = 964.0,       // transfer time, p2 rising to the strobe falling
  parameter real DVICM_V = 0.0,       // input common-mode step in the transfer phase
  parameter real VINJ_V = 0.0,        // differential pedestal of the virtual-ground switches
  parameter real NOISE_V = 0.0,       // rms output noise of one sample
  parameter real GAP_NS = 5.0,        // strobe fall to the outputs' reset
  parameter integer SEED = 1
) (
  input  logic clk,
  input  logic en,
  input  real  delta_c_ff,
  output real  outp,
  output real  outn,
  output logic sample
);

  localparam real PI = 3.141592653589793;
  localparam real STATIC_GAIN = 1.0 / (1.0 + 1.0 / (A_DC * BETA));
  localparam real TAU_NS = 1.0e9 / (2.0 * PI * BETA * GBW_HZ);

  integer seed = SEED;
  real settled;
  real vod;

  // one differential sample from the transfer equation
  function automatic real transfer(input real dc_ff, input real noise);
    return 2.0 * (VR_V - DVICM_V) * dc_ff / C2_FF * STATIC_GAIN * settled + VINJ_V + noise;
  endfunction

  initial begin
    settled = 1.0 - $exp(-T2_NS / TAU_NS);
    vod = 0.0;
    outp = VCM_V;
    outn = VCM_V;
    sample = 1'b0;
  end

  // transfer phase: clk low, the charge moves onto C2
  always @(negedge clk or negedge en) begin
    if (!en) begin
      vod = 0.0;
      sample <= 1'b0;
    end else if (!clk) begin
      vod = transfer(delta_c_ff, NOISE_V * $dist_normal(seed, 0, 1000000) / 1.0e6);
      sample <= 1'b1;
    end
    outp = VCM_V + vod / 2.0;
    outn = VCM_V - vod / 2.0;
  end

  // reset phase: clk high, outputs back at the common mode
  // The strobe falls first and the outputs follow a gap later, so a
  // converter reads them on the strobe's falling edge.
  always @(posedge clk) begin
    sample <= 1'b0;
    #(GAP_NS);
    if (clk) begin
      vod = 0.0;
      outp = VCM_V;
      outn = VCM_V;
    end
  end

endmodule
