// Timed real-number model of the macro for the chip's own simulations.
`timescale 1ns/1ps
module dogwood_fe #(
  parameter real    H_NS   = 1.0,   // time step, ns
  parameter integer SEED   = 1,     // seed of the noise generators
  parameter bit     NOISE  = 1'b0   // noise on without the plusarg
) (
  input  real  IN,     // current drawn out of IN by the detector, A: I_DET plus signal pulses
  output real  OUT,    // shaped output, V
  input  real  AVDD,   // analog supply, V
  input  logic PD,     // power-down request, high = down, asynchronous
  input  logic CLK,    // bench clock, 1 MHz
  input  logic RST_N,  // chip reset, low = reset, asynchronous
  output logic READY,  // high 60 cycles after release
  input  logic [1:0] TSEL,  // peaking time: 00 1 us, 01 0.5 us, 1x 2 us
  input  logic TPEN,   // test pulse: high = C_INJ's bottom plate on TP, low = on AVSS;
                       // changed only in power-down
  input  real  TP      // test-pulse line, V; idles at AVDD
);
  logic cfrst;         // reset switch across C_F held closed while high
  logic avdd_ok;        // AVDD's power-on flag (cell avdd_por), on DVDD

  // AVDD's power-on flag: it rises T_POR_NS after AVDD passes AVDD_ON and
  // falls at once when AVDD drops below it; while low it resets the sequencer.
  // AVDD up by 1 ns counts as settled, as in the decks' operating point.
  // The flag starts low by an assignment at time 0, after every process has
  // started, not by a declaration's initial value: that value takes effect
  // before any process waits, so the sequencer's flops would never see their
  // reset fall and would keep X.
  // The schematic's flag rises 5.2 to 13.7 us after the end of a 10 us ramp of
  // AVDD (12.8 us after AVDD passes 1.0 V at tt; benches/startup_avdd_late.sp
  // and the cell alone, notes/powerup.md); the model takes 15 us, a whole
  // number of clock periods, near the long end.
  localparam real AVDD_ON  = 1.0;      // V
  localparam real T_POR_NS = 15000.0;  // ns
  wire avdd_up = (AVDD > AVDD_ON);
  integer por_epoch = 0;

  // One timer a rise of AVDD, holding its own epoch (a task's argument: a
  // variable in a forked block would be one for all timers, and a timer
  // started before a dip would then raise the flag early).
  task automatic por_timer(input integer epoch);
    #(T_POR_NS) if (avdd_up && epoch == por_epoch) avdd_ok = 1'b1;
  endtask

  initial begin
    avdd_ok <= 1'b0;
    #1 avdd_ok = avdd_up;
    forever begin
      @(avdd_up);
      por_epoch = por_epoch + 1;
      if (!avdd_up) avdd_ok = 1'b0;
      else fork
        por_timer(por_epoch);
      join_none
    end
  end

  // the sequencer's own RTL
  seq u_seq (.clk(CLK), .rst_n(RST_N), .pd(PD), .avdd_ok(avdd_ok), .cfrst(cfrst), .ready(READY));

  localparam real K_B = 1.380649e-23;
  localparam real Q_E = 1.602176634e-19;
  localparam real PI  = 3.14159265358979;
  // the leakage's mean is taken over 1 ms, so that a 10 fC pulse raises it
  // by 10 pA at most
  localparam real TAU_LK = 1e-3;

  // ---------------------------------------------------------------------
  // PARAMETERS (defaults: the model bench at tt)
  // ---------------------------------------------------------------------
  real temp_c    = 27;             // temperature, C
  real avdd_nom  = 1.8;            // AVDD of the corner, V
  real v_in      = 0.534615;       // IN's level (the charge amplifier's input), V
  real vgg       = 0;              // VGG, V
  // M1, the reset: EKV law, body on the source; its strong-inversion limit is
  // the square law of De Geronimo and O'Connor, "A CMOS detector leakage
  // current self-adaptable continuous reset system", section 2.2
  //   I_M1 = I_S [ F((V_SG - V_T) / (n U_T)) - F((V_SG - V_T) / (n U_T) - V_SD / U_T) ],
  //   F(x) = ln^2(1 + e^(x/2))
  real ekv_is    = 6.80456e-09;    // specific current, A
  real ekv_vt    = 0.96636;        // threshold, V
  real ekv_n     = 1.91424;        // slope factor
  real n_i       = 23.9999;        // dI_M2 / dI_M1: the 24 units of M2
  real i_m2_off  = 1.27942e-11;    // what M2 carries beyond n_i I_M1 (its drains' leakage), A
  real c_f       = 3.13215e-13;    // C_F with its wiring, F
  real n_c       = 23.9681;        // C_O / C_F
  real r_sw      = 998579;         // SWF + RSW when closed, ohm
  // PEAKING-TIME MODES: the charge amplifier's share and rise, the shaper and
  // the integrator have one set a mode, indexed as TSEL codes them: [0] 1 us
  // (00), [1] 0.5 us (01), [2] 2 us (1x). In a parameter file the 1 us set has
  // the bare names (sh_r), the others the suffixes _05 and _2 (sh_r_05, sh_r_2).
  // charge amplifier: share of the charge passed on (relative to C_O/C_F) and
  // rise; they move with the mode, as the shaper's input impedance, which
  // takes the current from C_O, follows the shaper's network
  real csa_k0   [0:2] = '{1.00073,      1.00179,      0.999719};
  real csa_a1   [0:2] = '{4.93599e-08,  4.62901e-08,  4.55602e-08}; // s
  real csa_a2   [0:2] = '{3.73775e-16,  5.70408e-16,  5.80188e-16}; // s^2
  // the share against CSAOUT's level, relative to csa_k0: at the levels of
  // 0.1, 1, 10 and 30 nA (kv_v0..3), through a cubic, carried on by its end
  // slopes beyond the ends
  real kv_v0 = 0.763483, kv_v1 = 0.891003, kv_v2 = 1.05143, kv_v3 = 1.16134;   // V
  real kv_k0 = 1.00273,  kv_k1 = 1,  kv_k2 = 0.999578,  kv_k3 = 1.00686;
  // the shaper's and the integrator's gain at the operating point that the
  // leakage sets, relative to 1 nA: at st_i0..3 (0.1, 1, 10, 30 nA),
  // interpolated linearly in ln I_DET and carried on beyond the ends; it
  // scales the current into SHIN beyond its steady part
  real st_i0 = 1e-10, st_i1 = 1e-09, st_i2 = 1e-08, st_i3 = 3e-08;   // A
  real st_k0 = 0.999977,    st_k1 = 1,  st_k2 = 1.00021,   st_k3 = 1.00066;
  // shaper: R_F2, its pole tau2, the zero and the pole of the branch R_SX
  // C_F2X (2 us; both 0, no branch, in the other modes) and its rise
  real sh_r     [0:2] = '{167547,       47366.1,      167556};      // ohm
  real sh_tau   [0:2] = '{9.6417e-07,   2.72513e-07,  2.57788e-06}; // s
  real sh_tz    [0:2] = '{0,            0,            2.63071e-07}; // s
  real sh_tx    [0:2] = '{0,            0,            9.834e-08};   // s
  real sh_a1    [0:2] = '{1.1636e-08,   1.08677e-08,  1.21187e-08}; // s
  real sh_a2    [0:2] = '{3.57484e-16,  4.08281e-16,  3.90613e-16}; // s^2
  // integrator: A_I = R4/R3, its pole tau3 and its rise (first order when
  // int_a2 is 0), and the output pole R_OUT (C_OUT + 2 pF), with the op-amp's
  // output resistance in series with R_OUT
  real int_a    [0:2] = '{4.23844,      4.23451,      4.25229};
  real int_tau  [0:2] = '{6.83518e-07,  3.02621e-07,  1.60891e-06}; // s
  real int_a1   [0:2] = '{3.00678e-08,  2.16562e-08,  4.65889e-08}; // s
  real int_a2   [0:2] = '{0,            0,            0};           // s^2
  real int_tauo [0:2] = '{9.78887e-08,  1.0914e-07,   7.57415e-08}; // s
  // the test pulse's C_INJ, IN to the bottom plate: 40 fF as drawn, until the
  // core's extracted value is known
  real c_inj     = 40e-15;         // F
  // OUT: level with no current into SHIN (baseline = out0 + the chain's DC
  // gain times N I_DET), and in power-down
  real out0      = 0.536556;       // V
  real out_pd    = 4.71429e-08;    // V
  // AVDD to OUT at rip_f: in phase and in quadrature
  real rip_re    = -0.00956261;
  real rip_im    = -0.00279583;
  real rip_f     = 1e+06;          // Hz
  // noise: the channel's .noise density at OUT (total over 10 Hz to 100 MHz)
  // referred to IN as a white current, less the detector's shot noise 2 q I_DET
  // and M1's stationary share, which the model makes itself from the leakage
  // and g_m1(t): what is left (the amplifiers, M2, R_F2) stays fixed
  real noise_sin = 4.36926e-28;    // A^2/Hz, one-sided
  real m1_aeta   = 0.957122;       // alpha_1 eta_1 of M1's white noise, 4kT alpha eta g_m1

  // ---------------------------------------------------------------------
  // STATE
  // ---------------------------------------------------------------------
  real h;                     // step, s
  real u_t;                   // kT/q
  real c_eff;                 // C_F / (csa_k0 kv(v)): finite loop gain seen as a larger C_F
  real csaout;                // CSAOUT, V
  real i_m1, i_shin;          // M1's current and the current into SHIN, A
  real shout_dev;             // SHOUT less its level at no current, V
  real oa_dev;                // integrator op-amp output less its level, V
  real x_sh, x_int, x_out;    // the three first-order states
  real a_sh, a_int, a_out;    // their exact step factors 1 - e^(-h/tau)
  real x_sx, a_sx;            // the pole of the branch R_SX C_F2X and its step factor
  real y_sx;                  // the branch's (1 + tz s)/(1 + tx s) on the shaper's current
  integer mode;               // the peaking-time mode in use: 0 1 us, 1 0.5 us, 2 2 us
  real tp_prev;               // TP at the step before
  real avdd_prev;
  real i_lk;                  // IN's mean over TAU_LK: the leakage whose shot noise the detector adds
  bit  noise_on;
  integer seed;
  bit  was_down;

  // three second-order sections (0 charge amplifier, 1 shaper, 2 integrator),
  // k0 / (1 + a1 s + a2 s^2), stepped exactly for an input held over the step
  // (real or complex poles alike); a change of coefficients keeps the state:
  // state (y, y'/w0) with x[n+1] = Phi x[n] + Gam u[n], Phi = e^(A h) by its series
  real p11 [0:2], p12 [0:2], p21 [0:2], p22 [0:2], g1 [0:2], g2 [0:2];
  real s1 [0:2], s2 [0:2], sk [0:2];

  // ---------------------------------------------------------------------
  // LAWS
  // ---------------------------------------------------------------------
  function automatic real softplus(input real x);   // ln(1 + e^x)
    if (x > 40.0) softplus = x;
    else if (x < -40.0) softplus = $exp(x);
    else softplus = $ln(1.0 + $exp(x));
  endfunction

  function automatic real sigm(input real x);       // e^x / (1 + e^x)
    sigm = 1.0 / (1.0 + $exp(-x));
  endfunction

  // M1's drain current with CSAOUT at v (source) and IN at v_in (drain)
  function automatic real m1_current(input real v);
    real xf, xr, lf, lr;
    xf = (v - vgg - ekv_vt) / (ekv_n * u_t);
    xr = xf - (v - v_in) / u_t;
    lf = softplus(xf / 2.0);
    lr = softplus(xr / 2.0);
    m1_current = ekv_is * (lf * lf - lr * lr);
  endfunction

  // its conductance dI/dv: the transconductance g_m1 that the signal charge
  // raises ("continuous reset system", section 2.2: the discharge speeds up
  // with the charge)
  function automatic real m1_conductance(input real v);
    real xf, xr;
    xf = (v - vgg - ekv_vt) / (ekv_n * u_t);
    xr = xf - (v - v_in) / u_t;
    m1_conductance = ekv_is * (softplus(xf / 2.0) * sigm(xf / 2.0) / (ekv_n * u_t)
                   - softplus(xr / 2.0) * sigm(xr / 2.0) * (1.0 / (ekv_n * u_t) - 1.0 / u_t));
  endfunction

  // the charge amplifier's share against CSAOUT's level, relative to csa_k0:
  // the cubic through the four levels, carried on by its end slopes beyond
  function automatic real lagrange(input real v);
    lagrange = kv_k0 * (v - kv_v1) * (v - kv_v2) * (v - kv_v3) / ((kv_v0 - kv_v1) * (kv_v0 - kv_v2) * (kv_v0 - kv_v3))
             + kv_k1 * (v - kv_v0) * (v - kv_v2) * (v - kv_v3) / ((kv_v1 - kv_v0) * (kv_v1 - kv_v2) * (kv_v1 - kv_v3))
             + kv_k2 * (v - kv_v0) * (v - kv_v1) * (v - kv_v3) / ((kv_v2 - kv_v0) * (kv_v2 - kv_v1) * (kv_v2 - kv_v3))
             + kv_k3 * (v - kv_v0) * (v - kv_v1) * (v - kv_v2) / ((kv_v3 - kv_v0) * (kv_v3 - kv_v1) * (kv_v3 - kv_v2));
  endfunction

  function automatic real share(input real v);
    real e;
    e = 1e-4;
    if (v < kv_v0)      share = lagrange(kv_v0) + (lagrange(kv_v0 + e) - lagrange(kv_v0)) / e * (v - kv_v0);
    else if (v > kv_v3) share = lagrange(kv_v3) + (lagrange(kv_v3) - lagrange(kv_v3 - e)) / e * (v - kv_v3);
    else                share = lagrange(v);
  endfunction

  // the shaper's and the integrator's gain at the leakage i, relative to 1 nA
  function automatic real stages(input real i);
    real x;
    x = $ln((i > 1e-15) ? i : 1e-15);
    if (x < $ln(st_i1))      stages = st_k0 + (st_k1 - st_k0) * (x - $ln(st_i0)) / ($ln(st_i1) - $ln(st_i0));
    else if (x < $ln(st_i2)) stages = st_k1 + (st_k2 - st_k1) * (x - $ln(st_i1)) / ($ln(st_i2) - $ln(st_i1));
    else                     stages = st_k2 + (st_k3 - st_k2) * (x - $ln(st_i2)) / ($ln(st_i3) - $ln(st_i2));
  endfunction

  // CSAOUT at which M1 carries i (the operating point for a leakage), by Newton
  // from the saturated law's inverse
  function automatic real m1_level(input real i);
    real v, f, g;
    integer k;
    if (i < 1e-15) i = 1e-15;
    v = vgg + ekv_vt + 2.0 * ekv_n * u_t * $ln($exp($sqrt(i / ekv_is)) - 1.0);
    for (k = 0; k < 30; k++) begin
      f = m1_current(v) - i;
      g = m1_conductance(v);
      if (g > 0.0) v = v - f / g;
    end
    m1_level = v;
  endfunction

  // ---------------------------------------------------------------------
  // SECOND-ORDER SECTIONS
  // ---------------------------------------------------------------------
  task automatic section_init(input integer s, input real k0, input real a1, input real a2);
    real w0, m11, m12, m21, m22, t11, t12, t21, t22, q11, q12, q21, q22, e11, e12, e21, e22;
    real f;
    integer k;
    sk[s] = k0;
    if (a1 <= 0.0 || a2 < 0.0) $fatal(1, "dogwood_fe: unstable section %0d: a1 %g, a2 %g", s, a1, a2);
    if (a2 < 1e-6 * a1 * a1) begin
      // first order, k0 / (1 + a1 s), stepped exactly
      p11[s] = $exp(-h / a1); p12[s] = 0.0; p21[s] = 0.0; p22[s] = 0.0;
      g1[s] = k0 * (1.0 - p11[s]); g2[s] = 0.0;
      return;
    end
    w0 = 1.0 / $sqrt(a2);
    // A in the scaled state (y, y'/w0): [0 w0; -w0 -a1/a2]
    m11 = 0.0;  m12 = w0 * h;  m21 = -w0 * h;  m22 = -a1 / a2 * h;
    // Phi = sum (Ah)^k / k!, Q = sum (Ah)^k / (k+1)!  (so Gam = h Q B)
    e11 = 1.0; e12 = 0.0; e21 = 0.0; e22 = 1.0;       // running term (Ah)^k / k!
    p11[s] = 1.0; p12[s] = 0.0; p21[s] = 0.0; p22[s] = 1.0;
    q11 = 1.0; q12 = 0.0; q21 = 0.0; q22 = 1.0;
    for (k = 1; k < 30; k++) begin
      t11 = (e11 * m11 + e12 * m21) / k;  t12 = (e11 * m12 + e12 * m22) / k;
      t21 = (e21 * m11 + e22 * m21) / k;  t22 = (e21 * m12 + e22 * m22) / k;
      e11 = t11; e12 = t12; e21 = t21; e22 = t22;
      p11[s] += e11; p12[s] += e12; p21[s] += e21; p22[s] += e22;
      f = 1.0 / (k + 1);
      q11 += e11 * f; q12 += e12 * f; q21 += e21 * f; q22 += e22 * f;
    end
    // B = [0; k0 w0] in the scaled state (y'' = (k0 u - y - a1 y') / a2)
    g1[s] = q12 * k0 * w0 * h;
    g2[s] = q22 * k0 * w0 * h;
  endtask

  task automatic section_settle(input integer s, input real u);
    s1[s] = sk[s] * u;
    s2[s] = 0.0;
  endtask

  task automatic section_step(input integer s, input real u);
    real n1, n2;
    n1 = p11[s] * s1[s] + p12[s] * s2[s] + g1[s] * u;
    n2 = p21[s] * s1[s] + p22[s] * s2[s] + g2[s] * u;
    s1[s] = n1;
    s2[s] = n2;
  endtask

  // ---------------------------------------------------------------------
  // PEAKING-TIME MODES
  // ---------------------------------------------------------------------
  // the mode that TSEL sets: 00 1 us, 01 0.5 us, 1x 2 us
  function automatic integer tsel_mode();
    if ($isunknown(TSEL)) $fatal(1, "dogwood_fe: TSEL is %b while the channel is active", TSEL);
    tsel_mode = TSEL[1] ? 2 : (TSEL[0] ? 1 : 0);
  endfunction

  // The mode's coefficients. The states carry on, so that after a change of
  // TSEL OUT moves to the new mode's level with the new mode's time constants.
  task automatic load_mode(input integer m);
    mode = m;
    section_init(0, 1.0, csa_a1[m], csa_a2[m]);   // its share csa_k0 is in C_eff
    section_init(1, sh_r[m], sh_a1[m], sh_a2[m]);
    a_sx = (sh_tx[m] > 0.0) ? 1.0 - $exp(-h / sh_tx[m]) : 1.0;
    a_sh = 1.0 - $exp(-h / sh_tau[m]);
    section_init(2, int_a[m], int_a1[m], int_a2[m]);
    a_int = 1.0 - $exp(-h / int_tau[m]);
    // int_tauo 0: the output pole and the rise form a complex pair and the
    // integrator's section carries both
    a_out = (int_tauo[m] > 0.0) ? 1.0 - $exp(-h / int_tauo[m]) : 1.0;
  endtask

  // ---------------------------------------------------------------------
  // PARAMETER FILE
  // ---------------------------------------------------------------------
  // a mode's parameter: the bare name for 1 us, the suffix _05 for 0.5 us and
  // _2 for 2 us; base is the name without it
  task automatic mode_name(input string name, output string base, output integer m);
    integer n;
    n = name.len();
    if (n > 3 && name.substr(n - 3, n - 1) == "_05") begin
      base = name.substr(0, n - 4); m = 1;
    end else if (n > 2 && name.substr(n - 2, n - 1) == "_2") begin
      base = name.substr(0, n - 3); m = 2;
    end else begin
      base = name; m = 0;
    end
  endtask

  task automatic read_params(input string path);
    integer fd, count, m;
    string name, base;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "dogwood_fe: cannot read parameter file %s", path);
    count = 0;
    while ($fscanf(fd, "%s %f\n", name, value) == 2) begin
      count++;
      mode_name(name, base, m);
      if      (base == "csa_k0")    csa_k0[m] = value;
      else if (base == "csa_a1")    csa_a1[m] = value;
      else if (base == "csa_a2")    csa_a2[m] = value;
      else if (base == "sh_r")      sh_r[m] = value;
      else if (base == "sh_tau")    sh_tau[m] = value;
      else if (base == "sh_tz")     sh_tz[m] = value;
      else if (base == "sh_tx")     sh_tx[m] = value;
      else if (base == "sh_a1")     sh_a1[m] = value;
      else if (base == "sh_a2")     sh_a2[m] = value;
      else if (base == "int_a")     int_a[m] = value;
      else if (base == "int_tau")   int_tau[m] = value;
      else if (base == "int_a1")    int_a1[m] = value;
      else if (base == "int_a2")    int_a2[m] = value;
      else if (base == "int_tauo")  int_tauo[m] = value;
      else if (m != 0) $fatal(1, "dogwood_fe: unknown parameter %s in %s", name, path);
      else if (name == "temp_c")    temp_c = value;
      else if (name == "avdd_nom")  avdd_nom = value;
      else if (name == "v_in")      v_in = value;
      else if (name == "vgg")       vgg = value;
      else if (name == "ekv_is")    ekv_is = value;
      else if (name == "ekv_vt")    ekv_vt = value;
      else if (name == "ekv_n")     ekv_n = value;
      else if (name == "n_i")       n_i = value;
      else if (name == "i_m2_off")  i_m2_off = value;
      else if (name == "st_i0")     st_i0 = value;
      else if (name == "st_i1")     st_i1 = value;
      else if (name == "st_i2")     st_i2 = value;
      else if (name == "st_i3")     st_i3 = value;
      else if (name == "st_k0")     st_k0 = value;
      else if (name == "st_k1")     st_k1 = value;
      else if (name == "st_k2")     st_k2 = value;
      else if (name == "st_k3")     st_k3 = value;
      else if (name == "kv_v0")     kv_v0 = value;
      else if (name == "kv_v1")     kv_v1 = value;
      else if (name == "kv_v2")     kv_v2 = value;
      else if (name == "kv_v3")     kv_v3 = value;
      else if (name == "kv_k0")     kv_k0 = value;
      else if (name == "kv_k1")     kv_k1 = value;
      else if (name == "kv_k2")     kv_k2 = value;
      else if (name == "kv_k3")     kv_k3 = value;
      else if (name == "c_f")       c_f = value;
      else if (name == "n_c")       n_c = value;
      else if (name == "r_sw")      r_sw = value;
      else if (name == "out0")      out0 = value;
      else if (name == "out_pd")    out_pd = value;
      else if (name == "rip_re")    rip_re = value;
      else if (name == "rip_im")    rip_im = value;
      else if (name == "rip_f")     rip_f = value;
      else if (name == "noise_sin") noise_sin = value;
      else if (name == "m1_aeta")   m1_aeta = value;
      else if (name == "c_inj")     c_inj = value;
      else $fatal(1, "dogwood_fe: unknown parameter %s in %s", name, path);
    end
    if (!$feof(fd)) $fatal(1, "dogwood_fe: unreadable line in %s after %0d parameters", path, count);
    $fclose(fd);
    if (count == 0) $fatal(1, "dogwood_fe: no parameters in %s", path);
  endtask

  // ---------------------------------------------------------------------
  // OPERATING POINT: every state settled for the current in IN
  // ---------------------------------------------------------------------
  task automatic settle(input real i_det, input bit switch_closed);
    i_lk = i_det;
    if (switch_closed) csaout = v_in + i_det * r_sw;
    else               csaout = m1_level(i_det);
    i_m1 = m1_current(csaout);
    i_shin = n_i * i_m1 + i_m2_off;
    section_settle(0, i_det);
    section_settle(1, i_shin);
    x_sx = s1[1];
    x_sh = s1[1];
    shout_dev = -x_sh;
    section_settle(2, -shout_dev);
    x_int = s1[2];
    oa_dev = x_int;
    x_out = oa_dev;
  endtask

  // ---------------------------------------------------------------------
  // START
  // ---------------------------------------------------------------------
  // +params=FILE, +seed=N, +noise
  string params_path;
  integer seed_arg, m;

  initial begin
    if ($value$plusargs("params=%s", params_path)) read_params(params_path);
    seed = SEED;
    if ($value$plusargs("seed=%d", seed_arg)) seed = seed_arg;
    noise_on = NOISE || $test$plusargs("noise");
    h = H_NS * 1e-9;
    u_t = K_B * (temp_c + 273.15) / Q_E;
    if (!(kv_v0 < kv_v1 && kv_v1 < kv_v2 && kv_v2 < kv_v3))
      $fatal(1, "dogwood_fe: the share's levels kv_v0..3 do not rise");
    if (!(0.0 < st_i0 && st_i0 < st_i1 && st_i1 < st_i2 && st_i2 < st_i3))
      $fatal(1, "dogwood_fe: the stages' leakages st_i0..3 do not rise");
    for (m = 2; m >= 0; m--) begin
      if (!(csa_k0[m] > 0.0 && sh_r[m] > 0.0 && sh_tau[m] > 0.0 && int_a[m] > 0.0 && int_tau[m] > 0.0 && int_tauo[m] >= 0.0))
        $fatal(1, "dogwood_fe: mode %0d: the share, R_F2, tau2, A_I and tau3 must be positive", m);
      if (sh_tx[m] < 0.0 || sh_tz[m] < 0.0 || (sh_tz[m] > 0.0 && sh_tx[m] == 0.0))
        $fatal(1, "dogwood_fe: mode %0d: the branch's zero %g s needs its pole, %g s", m, sh_tz[m], sh_tx[m]);
      load_mode(m);                          // checks the mode's sections
    end
    // like a .op of the active channel: settled for IN at time 0, switch open,
    // in the mode of TSEL (1 us if it is not yet driven)
    #0;
    load_mode($isunknown(TSEL) ? 0 : tsel_mode());
    settle(IN, 1'b0);
    avdd_prev = AVDD;
    tp_prev = TP;
    was_down = 1'b0;
    OUT = out0 + x_out;
  end

  // ---------------------------------------------------------------------
  // THE STEP
  // ---------------------------------------------------------------------
  real i_ss, i_tp;
  real i_in, i_fb, i_sw_g, f, g, dv, v_old, i_m1_avg, i_n1, i_nr, ripple, sigma;

  always begin
    #(H_NS);
    if (PD !== 1'b0 || AVDD < 0.5 * avdd_nom) begin
      // power-down (or no supply): the amplifiers are off, OUT at its
      // power-down level; CSAOUT collapses to IN, the filters to no current
      csaout = v_in;
      i_m1 = 0.0;
      i_shin = 0.0;
      section_settle(0, 0.0);
      section_settle(1, 0.0);
      section_settle(2, 0.0);
      x_sx = 0.0; x_sh = 0.0; x_int = 0.0;
      x_out = out_pd - out0;           // OUT starts from here at release
      shout_dev = 0.0; oa_dev = 0.0;
      OUT = out_pd;
      was_down = 1'b1;
    end else begin
      // NOISE: white at IN (sized from .noise, with the detector's shot
      // noise on IN's slow mean) and M1's own, 4kT alpha eta
      // g_m1(t): non-stationary, as the signal's reset current raises g_m1
      // ("continuous reset system", section 2.4.2). A one-sided density S over
      // a step h is a sample of variance S / (2 h).
      i_nr = 0.0; i_n1 = 0.0;
      i_lk = i_lk + (IN - i_lk) * h / TAU_LK;
      if (noise_on) begin
        // the amplifiers' share, fixed, and the detector's shot noise
        sigma = $sqrt((noise_sin + 2.0 * Q_E * (i_lk > 0.0 ? i_lk : 0.0)) / (2.0 * h));
        i_nr = sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
        g = m1_conductance(csaout);
        if (g < 0.0) g = 0.0;
        sigma = $sqrt(4.0 * K_B * (temp_c + 273.15) * m1_aeta * g / (2.0 * h));
        i_n1 = sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
      end

      // PEAKING-TIME MODE
      if (tsel_mode() != mode) load_mode(tsel_mode());

      // TEST PULSE: while TPEN is high C_INJ hangs from IN to TP, and a change
      // dTP over the step draws C_INJ (-dTP) / h out of IN: a fall of TP adds
      // to the detector's signal. While TPEN is low its bottom plate sits on
      // AVSS and TP does nothing.
      if ($isunknown(TPEN)) $fatal(1, "dogwood_fe: TPEN is %b while the channel is active", TPEN);
      i_tp = TPEN ? -c_inj * (TP - tp_prev) / h : 0.0;

      // CHARGE AMPLIFIER: the loop delivers into IN's node the current drawn
      // out of it, through its closed-loop rise
      i_in = IN + i_tp + i_nr;
      section_step(0, i_in);
      i_fb = s1[0];

      // RESET ("continuous reset system", section 2.2): C_F is discharged by the
      // saturated M1, C_eff dv/dt = i_fb - I_M1(v) - i_sw(v). For small charges
      // this is an exponential of C_F / g_m1; larger ones raise g_m1 and speed
      // the discharge up (the Riccati equation of the square law). Each step
      // solves the equation linearised at v exactly. The switch SWF + RSW,
      // closed while cfrst is high, holds CSAOUT at IN.
      i_sw_g = (cfrst !== 1'b0) ? 1.0 / r_sw : 0.0;
      v_old = csaout;
      c_eff = c_f / (csa_k0[mode] * share(v_old));
      f = i_fb - m1_current(csaout) - i_sw_g * (csaout - v_in) - i_n1;
      g = m1_conductance(csaout) + i_sw_g;
      if (g * h / c_eff > 1e-9) dv = f / g * (1.0 - $exp(-g * h / c_eff));
      else                      dv = f * h / c_eff;
      csaout = v_old + dv;
      // the step's mean M1 current, from its charge balance
      i_m1_avg = i_fb - i_n1 - i_sw_g * (0.5 * (v_old + csaout) - v_in) - c_eff * dv / h;
      i_m1 = m1_current(csaout);

      // COMPENSATION ("continuous reset system", section 2.3): C_O = n_c C_F
      // follows CSAOUT and M2 = n_i M1 follows M1, so SHIN receives
      // n_c csa_k0 kv(v) times the signal charge; the part of the reset
      // current left over by n_i - n_c csa_k0 is the tail, spread over the
      // reset's time
      i_shin = n_c * c_f * dv / h + n_i * i_m1_avg + i_m2_off;
      // the stages' gain at the leakage's operating point, on what goes
      // beyond the steady current
      i_ss = n_i * i_lk + i_m2_off;
      i_shin = i_ss + stages(i_lk) * (i_shin - i_ss);

      // SHAPER: -R_F2 (1 + tz s) / ((1 + tau2 s)(1 + tx s) R(s)), the
      // mode's; each pole stepped exactly. The branch R_SX C_F2X (2 us) is
      // the pole-zero pair (1 + tz s) / (1 + tx s) = tz/tx + (1 - tz/tx) / (1 + tx s);
      // without it (tx 0) the current passes as it is.
      section_step(1, i_shin);
      if (sh_tx[mode] > 0.0) begin
        x_sx = x_sx + a_sx * (s1[1] - x_sx);
        y_sx = x_sx + sh_tz[mode] / sh_tx[mode] * (s1[1] - x_sx);
      end else begin
        x_sx = s1[1];
        y_sx = s1[1];
      end
      x_sh = x_sh + a_sh * (y_sx - x_sh);
      shout_dev = -x_sh;

      // INTEGRATOR: -A_I / ((1 + tau3 s) R'(s)) on SHOUT, the mode's, then
      // the output pole R_OUT (C_OUT + load)
      section_step(2, -shout_dev);
      x_int = x_int + a_int * (s1[2] - x_int);
      oa_dev = x_int;
      x_out = x_out + a_out * (oa_dev - x_out);

      // AVDD RIPPLE through the coefficient measured at rip_f
      ripple = rip_re * (AVDD - avdd_nom) + rip_im / (2.0 * PI * rip_f) * (AVDD - avdd_prev) / h;
      OUT = out0 + x_out + ripple;
      was_down = 1'b0;
    end
    avdd_prev = AVDD;
    tp_prev = TP;
  end
endmodule
