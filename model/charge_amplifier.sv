// hosta-charge real-number model

`timescale 1ns / 1ps

module charge_amplifier #(
  parameter integer RANGE = 0,        // static range pin: 0 for C2 alone, 1 for C2 + C2X
  parameter real VR_V = 0.9,          // excitation reference
  parameter real VCM_V = 0.9,         // output common mode
  parameter real C2_FF = 750.0,       // feedback capacitance of the low range, extracted array
  parameter real C2X_FF = 750.0,      // feedback capacitance that the high range adds
  parameter real A_DC = 3000.0,       // OTA gain, linear term of its swing fit
  parameter real A3_PER_V2 = 0.0,     // OTA input per output cubed, cubic term of its swing fit
  parameter real BETA = 0.19,         // feedback factor in the transfer phase of this range
  parameter real GBW_HZ = 30.0e6,     // OTA unity-gain frequency with the transfer-phase load
  parameter real PERIOD_NS = 2000.0,  // clock period
  parameter real NONOVERLAP_NS = 30.0,  // longest gap from p1 falling to p2 rising
  parameter real STROBE_LEAD_NS = 6.0,  // longest lead of the strobe's fall on p2's fall
  parameter real DVICM_V = 0.0,       // input common-mode step in the transfer phase of this range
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
  localparam real FEEDBACK_FF = (RANGE == 1) ? C2_FF + C2X_FF : C2_FF;
  localparam real STATIC_GAIN = 1.0 / (1.0 + 1.0 / (A_DC * BETA));
  localparam real TAU_NS = 1.0e9 / (2.0 * PI * BETA * GBW_HZ);
  localparam real T2_NS = PERIOD_NS / 2.0 - NONOVERLAP_NS - STROBE_LEAD_NS;

  // The loop leaves vid/beta of output error, and vid = vod/A + a3*vod^3, so
  // to first order in a3 the settled output loses CUBIC*vod^3.
  localparam real CUBIC_PER_V2 = A3_PER_V2 * STATIC_GAIN / BETA;

  integer seed = SEED;
  real settled;
  real vod;

  // one differential sample from the transfer equation
  function automatic real transfer(input real dc_ff, input real noise);
    real linear;
    linear = 2.0 * (VR_V - DVICM_V) * dc_ff / FEEDBACK_FF * STATIC_GAIN * settled;
    return linear - CUBIC_PER_V2 * linear * linear * linear + VINJ_V + noise;
  endfunction

  initial begin
    if (RANGE != 0 && RANGE != 1) begin
      $display("charge_amplifier: RANGE is %0d, must be 0 or 1", RANGE);
      $fatal(1);
    end
    if (T2_NS <= 0.0) begin
      $display("charge_amplifier: a period of %f ns leaves no transfer time", PERIOD_NS);
      $fatal(1);
    end
    settled = 1.0 - $exp(-T2_NS / TAU_NS);
    vod = 0.0;
    outp = VCM_V;
    outn = VCM_V;
    sample = 1'b0;
  end

  // transfer phase: clk low, the charge moves onto the feedback capacitors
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
