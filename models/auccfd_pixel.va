// Behavioural model of one auccfd channel, continuous in time.
`include "constants.vams"
`include "disciplines.vams"

module auccfd_pixel(in, thr4, thr3, thr2, thr1, thr0, nzcd, narm, pa, dif, zd, arm, hit, vdd, gnd);
  inout in;
  input thr4, thr3, thr2, thr1, thr0, nzcd, narm, vdd, gnd;
  output pa, dif, zd, arm, hit;
  electrical in, thr4, thr3, thr2, thr1, thr0, nzcd, narm, pa, dif, zd, arm, hit, vdd, gnd;
  electrical charge, rise1, rise2, lad1, lad2, lad3, lad4, amp1, amp2, fired, late1, late2, seen, armed, arm1, arm2, hitn;

  // PREAMPLIFIER
  parameter real gain = 11e-3;            // V/fC at pa
  parameter real baseline = 0.72;
  parameter real tau_rise1 = 1e-9;
  parameter real tau_rise2 = 0.3e-9;
  parameter real tau_reset = 150e-9;
  parameter real r_in = 1.0;

  // FILTER
  parameter real ladder_tau = 0.5e-9;     // each of four sections
  parameter real scale_delayed = 0.9;
  parameter real scale_prompt = 0.55;

  // POST-AMPLIFIER
  parameter real amp_gain = 30;
  parameter real amp_limit = 0.35;
  parameter real amp_tau1 = 0.6e-9;
  parameter real amp_tau2 = 0.3e-9;
  parameter real amp_out_offset = 0;

  // ZERO-CROSSING DISCRIMINATOR
  parameter real zcd_fire = 40e-3;
  parameter real zcd_return = -8e-3;
  parameter real zcd_width = 2e-3;
  parameter real zcd_tau = 20e-12;
  parameter real zcd_delay = 1e-9;
  parameter real hit_tau = 20e-12;

  // ARMING
  parameter real arm_offset_fc = -1.2;
  parameter real arm_step0 = 0.16;
  parameter real arm_step1 = 0.32;
  parameter real arm_step2 = 0.64;
  parameter real arm_step3 = 1.28;
  parameter real arm_step4 = 2.56;
  parameter real arm_hyst_fc = 0.08;
  parameter real arm_width_fc = 0.01;
  parameter real arm_tau = 20e-12;
  parameter real arm_delay = 1e-9;

  real q_in, dac, threshold, over, fire_level, vsupply;
  real a, s, h, f, t_seen, t_hit;

  analog begin
    vsupply = V(vdd, gnd);

    // PREAMPLIFIER
    // the input is a virtual ground; charge in fC on node charge decays with the reset
    I(in, gnd) <+ V(in, gnd) / r_in;
    q_in = V(in, gnd) / r_in * 1e15;
    I(charge, gnd) <+ ddt(V(charge, gnd)) + V(charge, gnd) / tau_reset - q_in;
    I(rise1, gnd) <+ tau_rise1 * ddt(V(rise1, gnd)) + V(rise1, gnd) - V(charge, gnd);
    I(rise2, gnd) <+ tau_rise2 * ddt(V(rise2, gnd)) + V(rise2, gnd) - V(rise1, gnd);
    V(pa, gnd) <+ baseline - gain * V(rise2, gnd);

    // FILTER
    I(lad1, gnd) <+ ladder_tau * ddt(V(lad1, gnd)) + V(lad1, gnd) - V(rise2, gnd);
    I(lad2, gnd) <+ ladder_tau * ddt(V(lad2, gnd)) + V(lad2, gnd) - V(lad1, gnd);
    I(lad3, gnd) <+ ladder_tau * ddt(V(lad3, gnd)) + V(lad3, gnd) - V(lad2, gnd);
    I(lad4, gnd) <+ ladder_tau * ddt(V(lad4, gnd)) + V(lad4, gnd) - V(lad3, gnd);
    V(dif, gnd) <+ gain * (scale_prompt * V(rise2, gnd) - scale_delayed * V(lad4, gnd));

    // POST-AMPLIFIER
    I(amp1, gnd) <+ amp_tau1 * ddt(V(amp1, gnd)) + V(amp1, gnd)
      - amp_limit * tanh(amp_gain * (V(dif, gnd) + V(nzcd, gnd)) / amp_limit);
    I(amp2, gnd) <+ amp_tau2 * ddt(V(amp2, gnd)) + V(amp2, gnd) - V(amp1, gnd);
    V(zd, gnd) <+ V(amp2, gnd) + amp_out_offset;

    // ARMING
    // each bit steers its own DAC share, so its step carries its own mismatch
    dac = arm_step4 * (V(thr4, gnd) > vsupply / 2) + arm_step3 * (V(thr3, gnd) > vsupply / 2)
      + arm_step2 * (V(thr2, gnd) > vsupply / 2) + arm_step1 * (V(thr1, gnd) > vsupply / 2)
      + arm_step0 * (V(thr0, gnd) > vsupply / 2);
    a = V(armed, gnd);
    threshold = arm_offset_fc + dac - arm_hyst_fc * a;
    over = V(rise2, gnd) + V(narm, gnd) - threshold;
    I(armed, gnd) <+ arm_tau * ddt(V(armed, gnd)) + V(armed, gnd) - 0.5 * (1 + tanh(over / arm_width_fc));
    // comparator and converter delay as two lags
    I(arm1, gnd) <+ arm_delay / 2 * ddt(V(arm1, gnd)) + V(arm1, gnd) - V(armed, gnd);
    I(arm2, gnd) <+ arm_delay / 2 * ddt(V(arm2, gnd)) + V(arm2, gnd) - V(arm1, gnd);
    V(arm, gnd) <+ vsupply * V(arm2, gnd);

    // ZERO-CROSSING DISCRIMINATOR
    // the comparator's threshold moves from the firing level to the return point once it fires
    f = V(fired, gnd);
    fire_level = zcd_fire * (1 - f) + zcd_return * f;
    I(fired, gnd) <+ zcd_tau * ddt(V(fired, gnd)) + V(fired, gnd) - 0.5 * (1 + tanh((V(zd, gnd) - fire_level) / zcd_width));

    // comparator and converter delay as two lags
    I(late1, gnd) <+ zcd_delay / 2 * ddt(V(late1, gnd)) + V(late1, gnd) - V(fired, gnd);
    I(late2, gnd) <+ zcd_delay / 2 * ddt(V(late2, gnd)) + V(late2, gnd) - V(late1, gnd);

    // seen = arm and (fired or seen), hit = arm and ((not fired and seen) or hit); hit needs
    // the fired state well down, so that it cannot set while seen is still rising
    a = V(arm2, gnd);
    f = V(late2, gnd);
    s = V(seen, gnd);
    h = V(hitn, gnd);
    t_seen = a * (0.5 * (1 + tanh((f - 0.5) / 0.05)) + s - 0.5 * (1 + tanh((f - 0.5) / 0.05)) * s);
    t_hit = a * (0.5 * (1 + tanh((0.2 - f) / 0.05)) * s + h - 0.5 * (1 + tanh((0.2 - f) / 0.05)) * s * h);
    I(seen, gnd) <+ hit_tau * ddt(V(seen, gnd)) + V(seen, gnd) - 0.5 * (1 + tanh((t_seen - 0.5) / 0.05));
    I(hitn, gnd) <+ hit_tau * ddt(V(hitn, gnd)) + V(hitn, gnd) - 0.5 * (1 + tanh((t_hit - 0.5) / 0.05));
    V(hit, gnd) <+ vsupply * h;
  end
endmodule
