// tb_estep: sbp_channel's recovery from an electrode step, on the stimulus of benches/estep.sp
`timescale 1ns / 1fs

module tb_estep;
  parameter real VDD = 1.5;
  parameter real T_PRE = 0.01;        // s before the record: en high, inputs still
  parameter real T_END = 0.3;         // s
  parameter real V_OFFSET = 0.3;      // electrode offset on inp from the start
  parameter real T_STEP = 0.1;        // inp steps by V_STEP
  parameter real V_STEP = -0.3;
  parameter real T_EDGE = 10.0e-6;    // its edge
  parameter real AMPLITUDE = 1.0e-3;  // differential tone, 2 mVpp
  parameter real F_TONE = 20.0;
  parameter real T_SAMPLE = 0.1e-3;   // record interval

  real inp, inn, out, vref, vdd, vss;
  logic en, ovl;

  sbp_channel #(
`include "sbp_params.svh"
  ) dut (.inp(inp), .inn(inn), .en(en), .vdd(vdd), .vss(vss), .out(out), .vref(vref), .ovl(ovl));

  localparam real PI = 3.14159265358979;

  real t, vin, step, t_next;
  integer rec;
  string rec_name;

  // The deck starts from its operating point, settled with en high: here en rises T_PRE before
  // the record's time 0, and the tone starts at 0.
  initial begin
    if (!$value$plusargs("rec=%s", rec_name)) begin
      $display("tb_estep: +rec=FILE is needed");
      $fatal(1);
    end
    rec = $fopen(rec_name, "w");
    if (rec == 0) begin
      $display("tb_estep: cannot open %s", rec_name);
      $fatal(1);
    end

    vdd = VDD;
    vss = 0.0;
    en = 1'b0;
    t_next = T_SAMPLE;
    #(dut.DT * 0.5e9);  // inputs move between the model's steps
    while ($realtime * 1.0e-9 - T_PRE < T_END) begin
      t = $realtime * 1.0e-9 - T_PRE;
      vin = t < 0.0 ? 0.0 : AMPLITUDE * $sin(2.0 * PI * F_TONE * t);
      step = t < T_STEP ? 0.0 : (t < T_STEP + T_EDGE ? V_STEP * (t - T_STEP) / T_EDGE : V_STEP);
      inp = 0.4 * VDD + V_OFFSET + vin / 2.0 + step;
      inn = 0.4 * VDD - vin / 2.0;
      en = 1'b1;
      // time, out - vref, the tone, run as a share of vdd: settle.py's columns
      if (t >= t_next) begin
        $fdisplay(rec, "%.6e %.9e %.9e %.1f", t, out - vref, vin, dut.run ? 1.0 : 0.0);
        t_next = t_next + T_SAMPLE;
      end
      #(dut.DT * 0.5e9);
      #(dut.DT * 0.5e9);
    end
    $fclose(rec);
    $finish;
  end
endmodule
