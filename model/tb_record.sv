// tb_record: sbp_channel on an ECG-like signal with an electrode-offset step
`timescale 1ns / 1fs

module tb_record;
  parameter real VDD = 1.5;
  parameter real T_END = 10.0;       // s
  parameter real T_STEP = 3.0;       // electrode-offset step on inp, s
  parameter real V_STEP = 0.3;
  parameter real T_EDGE = 1.0e-3;    // its rise time
  parameter real R_WAVE = 1.0e-3;    // R-wave amplitude, differential
  parameter real RR = 1.0;           // beat interval, s
  parameter real T_SAMPLE = 0.5e-3;  // record interval
  parameter real T_EN = 0.0;         // en rises

  real inp, inn, out, vref, vdd, vss;
  logic en, ovl;

  sbp_channel #(
`include "sbp_params.svh"
  ) dut (.inp(inp), .inn(inn), .en(en), .vdd(vdd), .vss(vss), .out(out), .vref(vref), .ovl(ovl));

  localparam real PI = 3.14159265358979;

  // P, Q, R, S and T waves: angle, amplitude and width of the Gaussian sum of P. E. McSharry et
  // al., "A dynamical model for generating synthetic electrocardiogram signals", IEEE Trans.
  // Biomed. Eng. 50(3), 2003, Table 1, integrated over the angle (amplitude a b^2)
  real theta[5] = '{-PI / 3.0, -PI / 12.0, 0.0, PI / 12.0, PI / 2.0};
  real a[5] = '{1.2, -5.0, 30.0, -7.5, 0.75};
  real b[5] = '{0.25, 0.1, 0.1, 0.1, 0.4};

  function automatic real beat(input real t);
    real th, d, z;
    th = 2.0 * PI * (t / RR - $floor(t / RR)) - PI;
    z = 0.0;
    for (int i = 0; i < 5; i++) begin
      d = th - theta[i];
      if (d > PI) d = d - 2.0 * PI;
      if (d < -PI) d = d + 2.0 * PI;
      z = z + a[i] * b[i] * b[i] * $exp(-d * d / (2.0 * b[i] * b[i]));
    end
    beat = z;
  endfunction

  real scale, t, ecg, step, t_next;
  integer rec, edges = 0;
  string rec_name, edges_name;

  // ovl's edges, time and new level, when +ovl=FILE is given
  always @(ovl) if (edges != 0) $fdisplay(edges, "%.9e %0d", $realtime * 1.0e-9, ovl);

  initial begin
    if (!$value$plusargs("rec=%s", rec_name)) begin
      $display("tb_record: +rec=FILE is needed");
      $fatal(1);
    end
    rec = $fopen(rec_name, "w");
    if (rec == 0) begin
      $display("tb_record: cannot open %s", rec_name);
      $fatal(1);
    end
    if ($value$plusargs("ovl=%s", edges_name)) begin
      edges = $fopen(edges_name, "w");
      if (edges == 0) begin
        $display("tb_record: cannot open %s", edges_name);
        $fatal(1);
      end
    end
    scale = R_WAVE / beat(RR / 2.0);

    vdd = VDD;
    vss = 0.0;
    en = 1'b0;
    t_next = T_SAMPLE;
    #(dut.DT * 0.5e9);  // inputs move between the model's steps
    while ($realtime * 1.0e-9 < T_END) begin
      t = $realtime * 1.0e-9;
      ecg = scale * beat(t);
      step = t < T_STEP ? 0.0 : (t < T_STEP + T_EDGE ? V_STEP * (t - T_STEP) / T_EDGE : V_STEP);
      inp = 0.4 * VDD + ecg / 2.0 + step;
      inn = 0.4 * VDD - ecg / 2.0;
      en = t >= T_EN;
      if (t >= t_next) begin
        $fdisplay(rec, "%.6e %.9e %.9e %.9e", t, ecg, out, vref);
        t_next = t_next + T_SAMPLE;
      end
      #(dut.DT * 0.5e9);
      #(dut.DT * 0.5e9);
    end
    $fclose(rec);
    if (edges != 0) $fclose(edges);
    $finish;
  end
endmodule
