// Cirtrak, real-number model of the track-and-hold with its gain and offset trims
//
// In track the held node follows the differential input through one pole at the core's
// bandwidth. From the hold edge (CLKP falling below CLKN) it stands still but for its droop, and
// the output is that value times the held-to-track ratio plus the feedthrough of the input's
// motion since the edge. Gain and offset follow the two DACs' cell currents, the gain through
// the gain cell's law, and the offset DAC's current carries its supply coupling.
`timescale 1ps / 1fs

module cirtrak #(
  // time step of the model, ps
  parameter real STEP_PS = 1.0,

  // track mode
  parameter real TRACK_BW_HZ = 4.0e9,
  parameter real FRONT_GAIN = 0.925,

  // gain cell law, G = CELL_GAIN k (1 + CELL_A) / (1 + a k), k = tail / CELL_NOMINAL_A,
  // a = CELL_A + CELL_A_PER_K (k - 1)
  parameter real CELL_GAIN = 1.0,
  parameter real CELL_A = 0.3,
  parameter real CELL_A_PER_K = 0.0,
  parameter real CELL_NOMINAL_A = 1.0e-3,

  // gain DAC: fixed part, coarse unit, fine cell and the fine section's mirror ratio
  parameter real GAIN_FIXED_A = 800.0e-6,
  parameter real GAIN_COARSE_A = 32.0e-6,
  parameter real GAIN_FINE_CELL_A = 3.2e-6,
  parameter real GAIN_FINE_RATIO = 0.5,

  // offset DAC: coarse unit, fine cell and mirror ratio, and the gain cell's transresistance
  parameter real OFFSET_COARSE_A = 4.0e-6,
  parameter real OFFSET_FINE_CELL_A = 0.25e-6,
  parameter real OFFSET_FINE_RATIO = 0.5,
  parameter real OFFSET_OHM = 1000.0,

  // relative change of the offset DAC's differential current per volt of VCC, at 100 MHz
  parameter real OFFSET_SUPPLY_PER_V = 0.009,
  parameter real VCC_NOMINAL = 3.3,

  // hold mode, the held-to-track ratio at CELL_NOMINAL_A and its slope against the tail, the
  // output's step at the hold edge with zero input, and the droop
  parameter real HELD_RATIO = 0.96,
  parameter real HELD_RATIO_PER_A = 0.0,
  parameter real PEDESTAL_V = 0.0,
  parameter real PEDESTAL_V_PER_A = 0.0,
  parameter real DROOP_V_PER_S = 0.0,
  parameter real DROOP_PER_S = 0.0,
  parameter real FEEDTHROUGH = 3.0e-4,
  parameter real FEEDTHROUGH_DEG = 90.0,
  parameter real FEEDTHROUGH_HZ = 600.0e6,

  // output common mode below VCC
  parameter real OUT_DROP_V = 1.62
) (
  input  real        inp,
  input  real        inn,
  input  logic       clkp,
  input  logic       clkn,
  output real        outp,
  output real        outn,
  input  logic [7:0] gain,
  input  logic [9:0] ofs,
  input  real        vcc
);

  localparam real PI = 3.14159265358979;
  localparam real STEP_S = STEP_PS * 1.0e-12;
  localparam real TAU_S = 1.0 / (2.0 * PI * TRACK_BW_HZ);
  localparam real OMEGA = 2.0 * PI * FEEDTHROUGH_HZ;
  localparam real FT_IN_PHASE = FEEDTHROUGH * $cos(FEEDTHROUGH_DEG * PI / 180.0);
  localparam real FT_QUADRATURE = FEEDTHROUGH * $sin(FEEDTHROUGH_DEG * PI / 180.0) / OMEGA;

  // gain DAC into the gain cell
  function automatic real tail_current(input logic [7:0] code);
    tail_current = GAIN_FIXED_A + GAIN_COARSE_A * real'(code[7:4])
                   + GAIN_FINE_CELL_A * GAIN_FINE_RATIO * real'(code[3:0]);
  endfunction

  function automatic real cell_gain(input real current);
    real k;
    real a;
    k = current / CELL_NOMINAL_A;
    a = CELL_A + CELL_A_PER_K * (k - 1.0);
    cell_gain = CELL_GAIN * k * (1.0 + CELL_A) / (1.0 + a * k);
  endfunction

  function automatic real held_ratio(input real current);
    held_ratio = HELD_RATIO + HELD_RATIO_PER_A * (current - CELL_NOMINAL_A);
  endfunction

  // offset DAC, offset binary
  // One fine cell always sits on IOUTN, so code 512 gives zero.
  function automatic real offset_current(input logic [9:0] code);
    real coarse, fine, fine_unit;
    coarse = real'(code[9:5]);
    fine = real'(code[4:0]);
    fine_unit = OFFSET_FINE_CELL_A * OFFSET_FINE_RATIO;
    offset_current = OFFSET_COARSE_A * (2.0 * coarse - 31.0) + fine_unit * (2.0 * fine - 32.0);
  endfunction

  real held;
  real motion;
  real motion_at_edge;
  real vin;
  real vin_last;
  real tail;
  real differential;
  real common;
  logic holding;
  logic unknown;

  initial begin
    held = 0.0;
    motion = 0.0;
    motion_at_edge = 0.0;
    vin_last = 0.0;
    holding = 1'b0;
  end

  always begin
    #(STEP_PS);
    vin = inp - inn;
    unknown = (^{clkp, clkn, gain, ofs} === 1'bx);

    // input's motion, with its phase at the feedthrough frequency
    motion = FT_IN_PHASE * vin + FT_QUADRATURE * (vin - vin_last) / STEP_S;
    vin_last = vin;

    // hold edge
    if (!holding && clkn && !clkp) begin
      holding = 1'b1;
      motion_at_edge = motion;
    end else if (holding && clkp && !clkn) begin
      holding = 1'b0;
    end

    // held node: the track pole, or droop in hold
    if (holding)
      held = held + (DROOP_V_PER_S - DROOP_PER_S * held) * STEP_S;
    else
      held = held + (vin - held) * STEP_S / TAU_S;

    // gain, offset and supply coupling
    tail = tail_current(gain);
    differential = FRONT_GAIN * cell_gain(tail)
                   * (holding ? held_ratio(tail) * (held + motion - motion_at_edge) : held)
                   + (holding ? PEDESTAL_V + PEDESTAL_V_PER_A * (tail - CELL_NOMINAL_A) : 0.0)
                   + OFFSET_OHM * offset_current(ofs)
                     * (1.0 + OFFSET_SUPPLY_PER_V * (vcc - VCC_NOMINAL));
    common = vcc - OUT_DROP_V;
    if (unknown || differential != differential) begin
      outp = $bitstoreal(64'h7ff8000000000000);
      outn = $bitstoreal(64'h7ff8000000000000);
    end else begin
      outp = common + differential / 2.0;
      outn = common - differential / 2.0;
    end
  end

endmodule
