// tb_tones: sbp_channel's response to a list of differential tones, for its -3 dB corners
`timescale 1ns / 1fs

module tb_tones;
  parameter real VDD = 1.5;
  parameter real AMPLITUDE = 1.0e-3;

  real inp, inn, out, vref, vdd, vss;
  logic en, ovl;

  sbp_channel #(
`include "sbp_params.svh"
  ) dut (.inp(inp), .inn(inn), .en(en), .vdd(vdd), .vss(vss), .out(out), .vref(vref), .ovl(ovl));

  localparam real PI = 3.14159265358979;

  // each line of the tone list: frequency, settling time and measured time in s, samples
  real f, t_settle, t_meas, t0, t, vin;
  integer n, tone_list, rec, code;
  string list_name, rec_name;

  initial begin
    if (!$value$plusargs("tones=%s", list_name) || !$value$plusargs("rec=%s", rec_name)) begin
      $display("tb_tones: +tones=FILE and +rec=FILE are needed");
      $fatal(1);
    end
    tone_list = $fopen(list_name, "r");
    rec = $fopen(rec_name, "w");
    if (tone_list == 0 || rec == 0) begin
      $display("tb_tones: cannot open %s or %s", list_name, rec_name);
      $fatal(1);
    end

    vdd = VDD;
    vss = 0.0;
    inp = 0.4 * VDD;
    inn = 0.4 * VDD;
    en = 1'b1;
    #(dut.T_HOLD * 2.0e9);

    while (!$feof(tone_list)) begin
      code = $fscanf(tone_list, "%f %f %f %d\n", f, t_settle, t_meas, n);
      if (code != 4) begin
        $display("tb_tones: unreadable line in %s", list_name);
        $fatal(1);
      end
      t0 = $realtime * 1.0e-9;
      for (int k = 0; k < n; k++) begin
        // drive every half step up to the next sample
        t = t0 + t_settle + k * t_meas / n;
        while ($realtime * 1.0e-9 < t) begin
          #(dut.DT * 0.5e9);
          vin = AMPLITUDE * $sin(2.0 * PI * f * ($realtime * 1.0e-9 - t0));
          inp = 0.4 * VDD + vin / 2.0;
          inn = 0.4 * VDD - vin / 2.0;
        end
        $fdisplay(rec, "%.9e %.9e %.9e %.9e", f, $realtime * 1.0e-9, inp - inn, out - vref);
      end
    end
    $fclose(rec);
    $finish;
  end
endmodule
