// Atarin behavioural oscillator and edge buffers
`include "disciplines.vams"
`include "constants.vams"

// Control bit read from a logic level, smooth at half supply
`define BIT(node) (0.5*(1 + tanh((V(node, vss) - 0.5*V(vdd, vss))/bit_width)))

module atarin_dco(vdd, vss, park, c0, c1, c2, c3, f0, f1, f2, f3, f4,
                  t0, t1, t2, t3, t4, t5, t6, t7, t8, t9, t10, t11, t12, t13, t14,
                  a1, a2, a3, a4, b1, b2, b3, b4, vring, tshift, fshift);
  inout vdd, vss, park, c0, c1, c2, c3, f0, f1, f2, f3, f4;
  inout t0, t1, t2, t3, t4, t5, t6, t7, t8, t9, t10, t11, t12, t13, t14;
  inout a1, a2, a3, a4, b1, b2, b3, b4, vring, tshift, fshift;
  electrical vdd, vss, park, c0, c1, c2, c3, f0, f1, f2, f3, f4;
  electrical t0, t1, t2, t3, t4, t5, t6, t7, t8, t9, t10, t11, t12, t13, t14;
  electrical a1, a2, a3, a4, b1, b2, b3, b4, vring, tshift, fshift;
  electrical phase;

  // period with every bank off, and the increment of each control bit
  parameter real period0 = 140.8e-12 from (0:inf);
  parameter real dtc0 = 27e-12;
  parameter real dtc1 = 54e-12;
  parameter real dtc2 = 108e-12;
  parameter real dtc3 = 216e-12;
  parameter real dtf0 = 1.19e-12;
  parameter real dtf1 = 2.38e-12;
  parameter real dtf2 = 4.76e-12;
  parameter real dtf3 = 9.52e-12;
  parameter real dtf4 = 19.04e-12;
  parameter real dtt0 = -0.175e-12;
  parameter real dtt1 = -0.175e-12;
  parameter real dtt2 = -0.175e-12;
  parameter real dtt3 = -0.175e-12;
  parameter real dtt4 = -0.175e-12;
  parameter real dtt5 = -0.175e-12;
  parameter real dtt6 = -0.175e-12;
  parameter real dtt7 = -0.175e-12;
  parameter real dtt8 = -0.175e-12;
  parameter real dtt9 = -0.175e-12;
  parameter real dtt10 = -0.175e-12;
  parameter real dtt11 = -0.175e-12;
  parameter real dtt12 = -0.175e-12;
  parameter real dtt13 = -0.175e-12;
  parameter real dtt14 = -0.175e-12;

  // frequency against temperature (1/K), the ring supply (1/V) and VDD itself (1/V)
  parameter real tempco = 0;
  parameter real supplyco = 3.0;
  parameter real vddco = 0;
  parameter real vdd0 = 0.7 from (0:inf);
  parameter real tnom = 25;
  parameter real vnom = 0.5 from (0:inf);
  parameter real vstop = 0.2 from [0:inf);

  // header: current at nominal headroom, output conductance, triode knee
  parameter real i_head = 1e-3 from [0:inf);
  parameter real g_head = 0.5e-3 from [0:inf);
  parameter real headroom = 0.2 from (0:inf);
  parameter real vknee = 0.03 from (0:inf);
  parameter real c_dec = 2e-12 from (0:inf);

  // ring load: switched conductance at nominal frequency, leakage
  parameter real g_switch = 2e-3 from [0:inf);
  parameter real g_leak = 0 from [0:inf);

  parameter real sharpness = 3 from (0:inf);
  parameter real bit_width = 0.02 from (0:inf);
  parameter real phase_start = 0.9375;

  real coarse_delay, fine_delay, therm_delay, period_code;
  real dtemp, speed, vring_level, run, freq, hold, phi, i_ring, vds, i_header;

  analog begin
    // period of the code at nominal supply and temperature
    coarse_delay = `BIT(c0)*dtc0 + `BIT(c1)*dtc1 + `BIT(c2)*dtc2 + `BIT(c3)*dtc3;
    fine_delay = `BIT(f0)*dtf0 + `BIT(f1)*dtf1 + `BIT(f2)*dtf2 + `BIT(f3)*dtf3 + `BIT(f4)*dtf4;
    therm_delay = `BIT(t0)*dtt0 + `BIT(t1)*dtt1 + `BIT(t2)*dtt2 + `BIT(t3)*dtt3
                + `BIT(t4)*dtt4 + `BIT(t5)*dtt5 + `BIT(t6)*dtt6 + `BIT(t7)*dtt7
                + `BIT(t8)*dtt8 + `BIT(t9)*dtt9 + `BIT(t10)*dtt10 + `BIT(t11)*dtt11
                + `BIT(t12)*dtt12 + `BIT(t13)*dtt13 + `BIT(t14)*dtt14;
    period_code = period0 + coarse_delay + fine_delay + therm_delay;

    // speed against temperature, the ring's own supply and VDD. tshift (volts
    // read as kelvin) moves the temperature during a run, fshift adds a
    // fractional frequency offset (seeded noise).
    dtemp = $temperature - `P_CELSIUS0 - tnom + V(tshift, vss);
    vring_level = V(vring, vss);
    speed = 1 + tempco*dtemp + supplyco*(vring_level - vnom) + vddco*(V(vdd, vss) - vdd0);
    speed = 0.02*ln(1 + exp(speed/0.02));

    // The linear supply term alone would keep a starved ring running, so the
    // ring also stops below vstop, where its stages lose gain.
    speed = speed*0.5*(1 + tanh((vring_level - vstop)/0.02));

    hold = `BIT(park);
    run = 1 - hold;
    freq = run*speed*(1 + V(fshift, vss))/period_code;

    // Phase in cycles, held at phase_start by the operating point. ngspice flags
    // its transient operating point as "tran", not "static", so time zero is
    // tested too. Park stops the phase and blends the outputs into the parked
    // state (a1 low, b1 high), which sits just before p0 rises. The phase is
    // not pulled to that state, because over a long run it counts tens of
    // thousands of cycles, where the relative tolerance no longer resolves a
    // cycle and a nonlinear pull on it stalled the solver.
    I(phase) <+ ddt(V(phase));
    if (analysis("static") || $abstime <= 0)
      I(phase) <+ V(phase) - phase_start;
    else
      I(phase) <+ -freq;
    phi = V(phase);

    // ring supply: header current in, decoupling, switched load out
    vds = V(vdd, vring);
    i_header = (i_head + g_head*(vds - headroom))*tanh(vds/vknee)/tanh(headroom/vknee);
    i_ring = vring_level*(g_switch*period_code*freq + g_leak);
    I(vdd, vring) <+ i_header;
    I(vring, vss) <+ c_dec*ddt(V(vring, vss)) + i_ring;

    // eight phases on the ring supply, p_n rising at n/8 of the cycle
    V(a1, vss) <+ 0.5*vring_level*(1 + tanh(sharpness*(run*sin(`M_TWO_PI*(phi - 0.0/8)) + hold*sin(`M_TWO_PI*(phase_start - 0.0/8)))));
    V(b2, vss) <+ 0.5*vring_level*(1 + tanh(sharpness*(run*sin(`M_TWO_PI*(phi - 1.0/8)) + hold*sin(`M_TWO_PI*(phase_start - 1.0/8)))));
    V(a3, vss) <+ 0.5*vring_level*(1 + tanh(sharpness*(run*sin(`M_TWO_PI*(phi - 2.0/8)) + hold*sin(`M_TWO_PI*(phase_start - 2.0/8)))));
    V(b4, vss) <+ 0.5*vring_level*(1 + tanh(sharpness*(run*sin(`M_TWO_PI*(phi - 3.0/8)) + hold*sin(`M_TWO_PI*(phase_start - 3.0/8)))));
    V(b1, vss) <+ 0.5*vring_level*(1 + tanh(sharpness*(run*sin(`M_TWO_PI*(phi - 4.0/8)) + hold*sin(`M_TWO_PI*(phase_start - 4.0/8)))));
    V(a2, vss) <+ 0.5*vring_level*(1 + tanh(sharpness*(run*sin(`M_TWO_PI*(phi - 5.0/8)) + hold*sin(`M_TWO_PI*(phase_start - 5.0/8)))));
    V(b3, vss) <+ 0.5*vring_level*(1 + tanh(sharpness*(run*sin(`M_TWO_PI*(phi - 6.0/8)) + hold*sin(`M_TWO_PI*(phase_start - 6.0/8)))));
    V(a4, vss) <+ 0.5*vring_level*(1 + tanh(sharpness*(run*sin(`M_TWO_PI*(phi - 7.0/8)) + hold*sin(`M_TWO_PI*(phase_start - 7.0/8)))));
  end
endmodule

// Non-inverting buffer that slices its input at half the reference level.
// The input pole sets the delay of a fast edge (delay = ln2 * tau).
module atarin_edge(vdd, vss, in, reference, out);
  inout vdd, vss, in, reference, out;
  electrical vdd, vss, in, reference, out;
  electrical sense;

  parameter real delay = 15e-12 from (0:inf);
  parameter real slice_width = 0.02 from (0:inf);
  parameter real r_sense = 1e3 from (0:inf);

  analog begin
    I(sense, vss) <+ V(sense, in)/r_sense + delay/(ln(2)*r_sense)*ddt(V(sense, vss));
    V(out, vss) <+ 0.5*V(vdd, vss)
                   *(1 + tanh((V(sense, vss) - 0.5*V(reference, vss))/slice_width));
  end
endmodule

// Dither delay on the TDC's copy of the reference. A latch that is transparent while the
// output is high holds the code, as the transistor cell does, so an edge is delayed by the
// code written before it and not by one that arrives while it is in flight. The delay is
// the code-0 delay plus a measured increment for each latched bit.
module atarin_dither(vdd, vss, in, d0, d1, d2, d3, d4, d5, out);
  inout vdd, vss, in, d0, d1, d2, d3, d4, d5, out;
  electrical vdd, vss, in, d0, d1, d2, d3, d4, d5, out;
  electrical sense, q0, q1, q2, q3, q4, q5;

  parameter real dither_base = 70e-12 from (0:inf);
  parameter real dither_bit0 = 2.7e-12 from [0:inf);
  parameter real dither_bit1 = 5.4e-12 from [0:inf);
  parameter real dither_bit2 = 10.8e-12 from [0:inf);
  parameter real dither_bit3 = 21.6e-12 from [0:inf);
  parameter real dither_bit4 = 43.2e-12 from [0:inf);
  parameter real dither_bit5 = 86.4e-12 from [0:inf);
  parameter real bit_width = 0.02 from (0:inf);
  parameter real slice_width = 0.02 from (0:inf);
  parameter real r_sense = 1e3 from (0:inf);
  parameter real latch_time = 2e-12 from (0:inf);

  // Leak of a closed latch, relative to its tracking rate; it also fixes the bits at DC
  parameter real latch_leak = 1e-9 from (0:inf);

  real open, delay;

  analog begin
    open = 0.5*(1 + tanh((V(out, vss) - 0.5*V(vdd, vss))/slice_width)) + latch_leak;
    I(q0) <+ latch_time*ddt(V(q0)) + open*(V(q0) - `BIT(d0));
    I(q1) <+ latch_time*ddt(V(q1)) + open*(V(q1) - `BIT(d1));
    I(q2) <+ latch_time*ddt(V(q2)) + open*(V(q2) - `BIT(d2));
    I(q3) <+ latch_time*ddt(V(q3)) + open*(V(q3) - `BIT(d3));
    I(q4) <+ latch_time*ddt(V(q4)) + open*(V(q4) - `BIT(d4));
    I(q5) <+ latch_time*ddt(V(q5)) + open*(V(q5) - `BIT(d5));
    delay = dither_base + V(q0)*dither_bit0 + V(q1)*dither_bit1 + V(q2)*dither_bit2
          + V(q3)*dither_bit3 + V(q4)*dither_bit4 + V(q5)*dither_bit5;
    I(sense, vss) <+ V(sense, in)/r_sense + delay/(ln(2)*r_sense)*ddt(V(sense, vss));
    V(out, vss) <+ 0.5*V(vdd, vss)*(1 + tanh((V(sense, vss) - 0.5*V(vdd, vss))/slice_width));
  end
endmodule
