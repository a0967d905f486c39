`timescale 1ps / 1fs

module lf_model (
  input  logic ref_clock,
  input  logic vc_pre,
  input  logic repl_en,
  input  real  single_a,
  input  real  single_ps,
  input  real  both_a,
  input  real  both_ps,
  input  real  period_ps,
  input  real  vmid_v,
  input  real  vctrl_min_v,
  input  real  vctrl_max_v,
  output real  vctrl_v,
  output real  integral_v,
  output real  ripple_vs
);
  `include "wavrix_parameters.svh"

  localparam real R = R_OHM * RSPREAD;
  localparam real C1 = C1_F * CSPREAD;
  localparam real C2 = C2_F * CSPREAD;
  localparam real C_TOTAL = C1 + C2;

  // v1 on C1 behind R, v2 on C2, which is VCTRL
  real v1, v2, v1_next, v2_next;
  logic precharge, geared;

  // charge-weighted voltage u and difference d = v2 - v1
  real r, tau, u, d, u_area, d_area, idle_ps;

  initial begin
    v1 = VMID_V;
    v2 = VMID_V;
    precharge = 1'b0;
    geared = 1'b0;
    assert (R > 0.0 && C1 > 0.0 && C2 > 0.0 && GEAR >= 1.0) else $fatal(1, "lf: R, C1, C2 and GEAR must be positive");
  end

  // constant current i for h seconds, solved exactly: u rises at i/C_TOTAL, d relaxes with tau
  function automatic void segment(input real i, input real h, input real tau_s,
                                  inout real u_v, inout real d_v, inout real u_vs, inout real d_vs);
    real d_final, decay;
    d_final = i * tau_s / C2;
    decay = $exp(-h / tau_s);
    u_vs += u_v * h + 0.5 * i * h * h / C_TOTAL;
    d_vs += d_final * h + (d_v - d_final) * tau_s * (1.0 - decay);
    u_v += i * h / C_TOTAL;
    d_v = d_final + (d_v - d_final) * decay;
  endfunction

  always_comb begin
    r = geared ? R / GEAR : R;
    tau = r * C1 * C2 / C_TOTAL;
    u = (C1 * v1 + C2 * v2) / C_TOTAL;
    d = v2 - v1;
    u_area = 0.0;
    d_area = 0.0;
    idle_ps = period_ps - single_ps - both_ps;
    if (idle_ps < 0.0) idle_ps = 0.0;

    integral_v = u;
    segment(single_a, single_ps * 1e-12, tau, u, d, u_area, d_area);
    segment(both_a, both_ps * 1e-12, tau, u, d, u_area, d_area);
    segment(0.0, idle_ps * 1e-12, tau, u, d, u_area, d_area);

    // VCTRL over the period less its value at the edge, which the ring integrates as its kick
    // this holds the proportional tail and the first period of the pulse's integral step.
    ripple_vs = u_area + C1 / C_TOTAL * d_area - integral_v * period_ps * 1e-12;
    v2_next = u + C1 / C_TOTAL * d;
    v1_next = u - C2 / C_TOTAL * d;

    // precharge switch to VMID
    if (precharge) begin
      v1_next = vmid_v;
      v2_next = vmid_v;
      ripple_vs = (vmid_v - integral_v) * period_ps * 1e-12;
    end

    // pump compliance
    if (v1_next < vctrl_min_v) v1_next = vctrl_min_v;
    if (v1_next > vctrl_max_v) v1_next = vctrl_max_v;
    if (v2_next < vctrl_min_v) v2_next = vctrl_min_v;
    if (v2_next > vctrl_max_v) v2_next = vctrl_max_v;
    vctrl_v = v2;
  end

  always @(posedge ref_clock) begin
    precharge <= vc_pre;
    geared <= repl_en;
    v1 <= v1_next;
    v2 <= v2_next;
  end

  always @(posedge ref_clock)
    assert (single_ps + both_ps <= period_ps + 1e-6) else $error("lf: pulse of %g ps longer than the period", single_ps + both_ps);
endmodule
