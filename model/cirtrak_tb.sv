// Cirtrak model testbench: held gain at every gain code, with checks on offset, supply and x
`timescale 1ps / 1fs

module cirtrak_tb;

  localparam real PERIOD_PS = 800.0;
  localparam real READ_PS = 285.0;
  localparam real LEVEL = 0.1;
  localparam real COMMON = 2.7;

  real inp = COMMON;
  real inn = COMMON;
  real vcc = 3.3;
  real outp;
  real outn;
  logic clkp = 1'b1;
  logic clkn = 1'b0;
  logic [7:0] gain = 8'd128;
  logic [9:0] ofs = 10'd512;

  cirtrak #(
`include "cirtrak_params.svh"
  ) dut (
    .inp(inp), .inn(inn), .clkp(clkp), .clkn(clkn), .outp(outp), .outn(outn),
    .gain(gain), .ofs(ofs), .vcc(vcc)
  );

  integer errors;
  real held_high;
  real held_low;
  real gains [0:255];
  real value;
  real reference;
  real middle;
  real upper;
  real lower;
  real coupling_middle;
  real coupling_top;
  real park_output;
  real early;
  real late;
  integer code;
  integer end_code;
  integer sweep_gain;

  // outputs never unknown or NaN
  always @(outp or outn) begin
    if ($time > 0 && (outp != outp || outn != outn)) begin
      $display("Error: output unknown at %.1f ps", $realtime);
      errors = errors + 1;
    end
  end

  task automatic drive(input real differential);
    inp = COMMON + differential / 2.0;
    inn = COMMON - differential / 2.0;
  endtask

  // one clock period from a track edge, read READ_PS after the hold edge
  task automatic held_sample(output real sample);
    clkp = 1'b1;
    clkn = 1'b0;
    #(PERIOD_PS / 2.0);
    clkp = 1'b0;
    clkn = 1'b1;
    #(READ_PS);
    sample = outp - outn;
    #(PERIOD_PS / 2.0 - READ_PS);
  endtask

  initial begin
    errors = 0;

    // held gain at every code
    for (code = 0; code < 256; code = code + 1) begin
      gain = code[7:0];
      drive(LEVEL);
      held_sample(held_high);
      held_sample(held_high);
      drive(-LEVEL);
      held_sample(held_low);
      held_sample(held_low);
      gains[code] = (held_high - held_low) / (2.0 * LEVEL);
      $display("held %0d %.9e", code, gains[code]);
    end

    // A falling step is the DAC's fault, which the model must show, so it is reported and
    // left to the trim rows on the transistors.
    for (code = 1; code < 256; code = code + 1)
      if (!(gains[code] > gains[code - 1]))
        $display("Note: held gain falls from code %0d to %0d", code - 1, code);

    // offset codes about 512 move the output equally each way, upward for the higher code
    // The first reading starts from the last code's held level, so four periods let the track
    // pole settle. Two left about 1e-7 V at ss_cold with the drawn front end's 2.7 GHz pole,
    // enough to fail the symmetry check.
    gain = 8'd128;
    drive(0.0);
    ofs = 10'd512;
    repeat (4) held_sample(middle);
    ofs = 10'd768;
    held_sample(upper);
    ofs = 10'd256;
    held_sample(lower);
    if (!(upper > middle) || (upper + lower - 2.0 * middle) > 1.0e-6 * (upper - middle)
        || (upper + lower - 2.0 * middle) < -1.0e-6 * (upper - middle)) begin
      $display("Error: offset codes 256, 512 and 768 give %.6e, %.6e and %.6e V", lower, middle,
               upper);
      errors = errors + 1;
    end

    // VCC moves the output through the offset DAC, so far more at code 1023 than at 512
    ofs = 10'd512;
    vcc = 3.4;
    held_sample(value);
    coupling_middle = (value - middle) / 0.1;
    vcc = 3.3;
    ofs = 10'd1023;
    held_sample(reference);
    vcc = 3.4;
    held_sample(value);
    coupling_top = (value - reference) / 0.1;
    vcc = 3.3;
    ofs = 10'd512;
    $display("offset_1023_v = %.9e", reference - middle);
    $display("supply_1023_v_per_v = %.9e", coupling_top);
    $display("supply_512_v_per_v = %.9e", coupling_middle);
    if (coupling_middle > 0.05 * coupling_top || coupling_middle < -0.05 * coupling_top) begin
      $display("Error: VCC coupling %.3e V/V at offset code 512 against %.3e V/V at 1023",
               coupling_middle, coupling_top);
      errors = errors + 1;
    end

    // output common mode follows VCC
    held_sample(value);
    if ((outp + outn) / 2.0 > vcc || (outp + outn) / 2.0 < vcc - 3.0) begin
      $display("Error: output common mode %.3f V", (outp + outn) / 2.0);
      errors = errors + 1;
    end

    // with +sweep: every offset code at gain code sweep_gain (default 128), the supply coupling
    // at both code ends, and the droop over a parked hold
    if ($test$plusargs("sweep")) begin
      if (!$value$plusargs("sweep_gain=%d", sweep_gain))
        sweep_gain = 128;
      if (sweep_gain < 0 || sweep_gain > 255) begin
        $display("Error: +sweep_gain=%0d is not a gain code", sweep_gain);
        errors = errors + 1;
      end
      gain = 8'(sweep_gain);
      drive(0.0);
      for (code = 0; code < 1024; code = code + 1) begin
        ofs = code[9:0];
        held_sample(value);
        held_sample(value);
        $display("offset %0d %.9e", code, value);
      end

      for (end_code = 0; end_code < 2; end_code = end_code + 1) begin
        gain = (end_code == 1) ? 8'd255 : 8'd0;
        ofs = (end_code == 1) ? 10'd1023 : 10'd0;
        clkp = 1'b1;
        clkn = 1'b0;
        drive(LEVEL);
        #(2.0 * PERIOD_PS);
        upper = outp - outn;
        drive(-LEVEL);
        #(2.0 * PERIOD_PS);
        lower = outp - outn;
        drive(0.0);
        held_sample(reference);
        held_sample(reference);
        vcc = 3.4;
        held_sample(value);
        held_sample(value);
        vcc = 3.3;
        $display("supply %0d %0d %.9e %.9e", gain, ofs, (upper - lower) / (2.0 * LEVEL),
                 (value - reference) / 0.1);
      end

      // parked hold from a held output of park_out volts, read 300 ps and 3.3 ns into it
      if (!$value$plusargs("park_out=%f", park_output)) begin
        $display("Error: +sweep needs +park_out=VOLTS");
        errors = errors + 1;
      end else begin
        gain = 8'd128;
        ofs = 10'd512;
        drive(park_output / gains[128]);
        held_sample(value);
        clkp = 1'b1;
        clkn = 1'b0;
        #(PERIOD_PS / 2.0);
        clkp = 1'b0;
        clkn = 1'b1;
        #(300.0);
        early = outp - outn;
        #(3000.0);
        late = outp - outn;
        $display("park %.9e %.9e", early, late);
        clkp = 1'b1;
        clkn = 1'b0;
        #(PERIOD_PS / 2.0);
      end
    end

    if (errors > 0)
      $fatal(1, "cirtrak_tb: %0d errors", errors);
    $display("cirtrak_tb: passed");
    $finish;
  end

endmodule
