// sbp_channel: real-number model of the skybiopot channel
// The channel is three unknowns solved on a fixed time step: the OTA's inputs xp and xn, each on
// its input capacitor, feedback capacitor and pseudo-resistor and bridged by the pair's gate
// capacitance, and the OTA's output, a one-pole amplifier of xp - xn (A0, GBW) that stops at the
// output's rails. The pseudo-resistors are exponential each way, so a large electrode step
// recovers as in the transistors, and input noise is a seeded sequence with a white floor and a
// 1/f corner, plus the pseudo-resistors' 4kTG current noise. A restore detector counts the time
// that |xp - xn| stands above its threshold (and counts down at half rate below it); a full count
// starts the settle hold again, as at en's rise, and ovl is high from the trip to the release.
`timescale 1ns / 1fs

module sbp_channel #(
    // capacitor arrays, in units
    parameter real C_UNIT   = 0.5e-12,
    parameter int  N_INP    = 100,
    parameter int  N_INN    = 100,
    parameter int  N_FBP    = 1,
    parameter int  N_FBN    = 1,

    // OTA
    parameter real A0_DB    = 83.2,
    parameter real GBW_HZ   = 440.0e3,
    parameter real C_D      = 5.9e-12,   // gate capacitance bridging xp and xn
    parameter real C_G      = 0.3e-12,   // the rest of each input's capacitance, to ground
    parameter real HEAD_HI  = 0.01,      // out's least distance from vdd, open loop
    parameter real HEAD_LO  = 0.01,      // and from vss

    // pseudo-resistors: G_PR at 0 V, exponential slopes each way
    parameter real G_PR     = 1.0e-14,
    parameter real V_KP     = 0.036,     // a above b
    parameter real V_KN     = 0.050,     // b above a
    parameter real V_FIT    = 0.3,       // the sweep's end each way
    parameter real C_PR     = 3.0e-15,   // a to b, across each feedback capacitor

    // noise at the OTA's input
    parameter real EN_WHITE = 40.0e-9,   // V/sqrt(Hz)
    parameter real F_CORNER = 100.0,     // Hz
    parameter real TEMP_C   = 27.0,
    parameter int  NOISE    = 1,
    parameter int  SEED     = 1,

    parameter real K_REF    = 0.4,       // vref / vdd
    parameter real T_HOLD   = 2.0e-3,    // settle hold after en rises or a restore trips

    // restore detector
    parameter real V_TH_POS = 0.045,     // threshold of xp - xn
    parameter real V_TH_NEG = 0.045,     // and of xn - xp
    parameter real T_DET    = 50.0e-6,   // count to trip at a steady error, s

    parameter real DT       = 1.0e-6     // time step, s
) (
    input  real  inp,
    input  real  inn,
    input  logic en,
    input  real  vdd,
    input  real  vss,
    output real  out,
    output real  vref,
    output logic ovl
);

  localparam real PI = 3.14159265358979;
  localparam real KB = 1.380649e-23;

  // 1/f noise: first-order low-passes of white noise, two poles a decade from F_PINK_LO
  localparam int  N_PINK    = 12;
  localparam real F_PINK_LO = 0.03;

  // node capacitances
  localparam real CIN_P = N_INP * C_UNIT;
  localparam real CIN_N = N_INN * C_UNIT;
  localparam real CF_P  = N_FBP * C_UNIT + C_PR;
  localparam real CF_N  = N_FBN * C_UNIT + C_PR;
  localparam real CT_P  = CIN_P + CF_P + C_G + C_D;
  localparam real CT_N  = CIN_N + CF_N + C_G + C_D;

  // OTA: unity-gain and dominant-pole angular frequencies
  localparam real A0   = 10.0 ** (A0_DB / 20.0);
  localparam real W_U  = 2.0 * PI * GBW_HZ;
  localparam real W_P  = W_U / A0;

  // the channel's figures from its equations, for the record
  localparam real BETA      = CF_N / CT_N * (1.0 - C_D / CT_P);
  localparam real GAIN      = CIN_N / CF_N / (1.0 + 1.0 / (A0 * BETA));
  localparam real F_HP      = G_PR / (2.0 * PI * CF_N);
  localparam real F_LP      = BETA * GBW_HZ;

  real xp, xn, vo;             // OTA inputs, output above vref
  real inp_q, inn_q, vref_q;   // inputs at the last step
  real t_hold;                 // time the last hold began, s
  real count;                  // restore detector's count, s
  logic run;                   // not held: the OTA's second stage runs
  real pink[N_PINK];
  integer seed;

  // Exponential over the pr_dc sweep (up to V_FIT each way), straight on with the slope at V_FIT
  // beyond it: extrapolated, the exponential passed milliamps at 1 V and let PR- pull xn after an
  // electrode step in microseconds, before any restore could trip.
  function automatic real i_pr(input real v);
    // current a -> b of one pseudo-resistor
    real k, x;
    k = v >= 0.0 ? V_KP : V_KN;
    x = (v >= 0.0 ? v : -v) < V_FIT ? (v >= 0.0 ? v : -v) : V_FIT;
    i_pr = G_PR * k * ($exp(x / k) - 1.0) + G_PR * $exp(x / k) * ((v >= 0.0 ? v : -v) - x);
    if (v < 0.0) i_pr = -i_pr;
  endfunction

  function automatic real g_pr(input real v);
    real k, x;
    k = v >= 0.0 ? V_KP : V_KN;
    x = (v >= 0.0 ? v : -v) < V_FIT ? (v >= 0.0 ? v : -v) : V_FIT;
    g_pr = G_PR * $exp(x / k);
  endfunction

  function automatic real gauss();
    gauss = $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // input-referred noise voltage of the OTA for one step
  function automatic real e_ota();
    real fs, c, e, f_k, a_k;
    fs = 1.0 / DT;
    e = EN_WHITE * $sqrt(fs / 2.0) * gauss();
    // sum of N_PINK Lorentzians with equal power per pole: density EN_WHITE^2 F_CORNER / f
    c = EN_WHITE * EN_WHITE * F_CORNER * 2.0 * $ln(10.0) / (PI * 2.0);
    for (int k = 0; k < N_PINK; k++) begin
      f_k = F_PINK_LO * 10.0 ** (k / 2.0);
      a_k = 1.0 - $exp(-2.0 * PI * f_k * DT);
      pink[k] = pink[k] + a_k * ($sqrt(c / f_k * fs / 2.0) * gauss() - pink[k]);
      e = e + pink[k];
    end
    e_ota = e;
  endfunction

  initial begin
    seed = SEED;
    xp = 0.0;
    xn = 0.0;
    vo = 0.0;
    t_hold = 0.0;
    count = 0.0;
    run = 1'b0;
    ovl = 1'b0;
    for (int k = 0; k < N_PINK; k++) pink[k] = 0.0;
    inp_q = 0.0;
    inn_q = 0.0;
    vref_q = 0.0;
    out = 0.0;
    vref = 0.0;
  end

  always @(posedge en) t_hold = $realtime * 1.0e-9;

  always #(DT * 1.0e9) begin : step
    real v_ref, dinp, dinn, dvref, hi, lo;
    real ip, gp, in_, gn, qp, qn, e;
    real m11, m12, m21, m22, m23, m31, m32, m33, r1, r2, r3, det;
    real dxp, dxn, dvo, t;
    bit  held;

    t     = $realtime * 1.0e-9;
    v_ref = vss + K_REF * (vdd - vss);
    dinp  = inp - inp_q;
    dinn  = inn - inn_q;
    dvref = v_ref - vref_q;
    held  = !en || (t - t_hold < T_HOLD);
    run   = !held;
    if (!en || !held) ovl = 1'b0;

    if (held) begin
      // settle switches: xp, xn and out on vref
      xp = v_ref;
      xn = v_ref;
      vo = 0.0;
      count = 0.0;
    end else begin
      // pseudo-resistors linearised at the last step: PR+ xp -> vref, PR- xn -> out
      ip  = i_pr(xp - vref_q);
      gp  = g_pr(xp - vref_q);
      in_ = i_pr(xn - (vref_q + vo));
      gn  = g_pr(xn - (vref_q + vo));
      qp  = 0.0;
      qn  = 0.0;
      e   = 0.0;
      if (NOISE != 0) begin
        qp = $sqrt(4.0 * KB * (TEMP_C + 273.15) * gp / (2.0 * DT)) * DT * gauss();
        qn = $sqrt(4.0 * KB * (TEMP_C + 273.15) * gn / (2.0 * DT)) * DT * gauss();
        e  = e_ota();
      end

      // charge at xp and at xn, and the OTA, backward Euler: M [dxp dxn dvo] = r
      m11 = CT_P + DT * gp;  m12 = -C_D;              r1 = CIN_P * dinp + (CF_P + DT * gp) * dvref - DT * ip + qp;
      m21 = -C_D;            m22 = CT_N + DT * gn;    m23 = -(CF_N + DT * gn);
      r2  = CIN_N * dinn + (CF_N + DT * gn) * dvref - DT * in_ + qn;
      m31 = -DT * W_U;       m32 = DT * W_U;          m33 = 1.0 + DT * W_P;
      r3  = DT * W_U * (xp - xn + e) - DT * W_P * vo;

      det = m11 * (m22 * m33 - m23 * m32) - m12 * (m21 * m33 - m23 * m31);
      dxp = (r1 * (m22 * m33 - m23 * m32) - m12 * (r2 * m33 - m23 * r3)) / det;
      dxn = (m11 * (r2 * m33 - m23 * r3) - r1 * (m21 * m33 - m23 * m31)) / det;
      dvo = (m11 * (m22 * r3 - r2 * m32) - m12 * (m21 * r3 - r2 * m31) + r1 * (m21 * m32 - m22 * m31)) / det;

      // output stage at a rail: out fixed there, xp and xn from their charge alone
      hi = vdd - HEAD_HI - v_ref;
      lo = vss + HEAD_LO - v_ref;
      if (vo + dvo > hi || vo + dvo < lo) begin
        dvo = (vo + dvo > hi ? hi : lo) - vo;
        r2  = r2 - m23 * dvo;
        det = m11 * m22 - m12 * m21;
        dxp = (r1 * m22 - m12 * r2) / det;
        dxn = (m11 * r2 - r1 * m21) / det;
      end

      xp = xp + dxp;
      xn = xn + dxn;
      vo = vo + dvo;

      // restore detector: up at 1 over the threshold, down at 1/2 under it
      if (xp - xn > V_TH_POS || xn - xp > V_TH_NEG) count = count + DT;
      else count = count > DT / 2.0 ? count - DT / 2.0 : 0.0;
      // half a step short of T_DET, so that the sum's rounding cannot cost a step
      if (count >= T_DET - DT / 2.0) begin
        t_hold = t;
        count  = 0.0;
        ovl    = 1'b1;
      end
    end

    inp_q  = inp;
    inn_q  = inn;
    vref_q = v_ref;
    vref   = v_ref;
    out    = v_ref + vo;
  end

endmodule
