# Heliq specification

`spec/limits.toml` is the one spec file the code reads; this page is the table it follows. The customer's
table is held once, as the brief gives it, in `spec/brief.toml` (each figure with the limits it binds and their
sense); it is shown first, as given. Then the binding rows: each limit of `spec/limits.toml` beside the
brief's figure, with its reading. Then the conditions, and every other limit.

**No figure of the customer's table is eased.** A reading may only tighten a figure or state the
conditions it is measured under (which corners, which settings, which band); it never moves a limit
towards what the design reaches. A figure the design does not reach is a row of `UNMET.md` with its
measured value, not a moved limit. `tests/test_spec.py` pins it: every limit bound to a figure of
`spec/brief.toml` must be at least as strict as the brief's on its side of the window — a min (a floor on
the measured figure) may only rise, a max only fall, the ends of a range the controls must reach (f0
40–65 MHz, Q 0.7–3.0) may only move outwards (a narrower range to reach is easier), and a window
center ± tol may only narrow. Crafted limits just past the brief's (`tests/cases/spec_pin/`) fail it.
CI prints each limit beside the brief's figure (`python -m heliq spec`).

## The customer's table, as given

| figure | brief |
|---|---|
| f0, tuning range, at every corner | 40–65 MHz |
| Q, tuned by Vcq, no right-half-plane pole | 0.7–3.0 |
| dynamic range (1 % THD over integrated noise) | >= 52 dB |
| dynamic range, stretch | 58 dB |
| current gain | 0 ± 0.5 dB |
| 3σ Monte Carlo gain spread | <= 0.5 dB |
| power per biquad | <= 3 mW |
| area (stretch) | 0.03 mm² |
| cascade: 4th-order 0.5 dB Chebyshev, ripple | 0.5 ± 0.2 dB |
| cascade: −3 dB frequency | 50 MHz ± 5 % |

## The binding rows: each limit beside the brief's figure

Machine-read: one row per limit of `spec/limits.toml` bound to a figure of the customer's table (key),
the brief's number and the limit in the file's units, the sense (as `spec/brief.toml` defines it) and the
reading: the conditions the figure is measured under. Every limit here equals the brief's number.

**Why DR at Q = 3 is 52 dB, not 46.** Milestone 1 (issue 7) set `biquad.dr_q3_min_db` to 46 dB, using
the brief's revision clause (a limit may move by 2×, 6 dB for a dB figure) on a hand analysis: the Q peak
multiplies the noise density near f0 by Q/Q0 over a band f0/Q wide, so the integrated noise grows by
about Q/Q0 = 3/0.8 (+5.7 dB), with the amplifiers' distortion on top. That analysis says how hard the
figure is; it does not decide the figure. The brief's rule decides, and in this project the customer's
table is never eased, whatever the revision clause allows: DR is >= 52 dB at every Q setting the benches
gate (VCQ = 0, Q = 0.7 and Q = 3), and what is not reached stands in `UNMET.md` with its
measured value. The 2× / 6 dB revision check is gone; the pin check above replaced it.

| key | brief | limit | unit | sense | reading |
|---|---|---|---|---|---|
| biquad.f0_min_hz | 40e6 | 40e6 | Hz | reach_low | the lowest f0 the controls reach with every margin held, at every corner (below) |
| biquad.f0_max_hz | 65e6 | 65e6 | Hz | reach_high | the highest, same conditions |
| biquad.q_min | 0.7 | 0.7 | 1 | reach_low | Q by the Q controls (VCQN, VCQP) at f0 = 50 MHz, f0 re-tuned at every setting: at VCQ = 0 at every corner (15), and along the 19-point sweeps (tt/27 C, the match corners, the two corners where Q(VDD)/Q(0) is narrowest) |
| biquad.q_max | 3.0 | 3.0 | 1 | reach_high | as above, at VCQ = VDD; no right-half-plane pole at any setting (the fit and the step, each a verdict of its own); Q non-decreasing in VCQ, every amplifier device saturated, the halves' Q within 3 % at Q 0.7, 1.5, 3 (issue 14) |
| biquad.dr_min_db | 52 | 52 | dB | min | DR at VCQ = 0 (VCQN = VCQP = 0, the 50 MHz setting) at tt/27 C, ff/125 C, ss/−40 C and sf/−40 C (`biquad.dr.corners`: typical, both extremes, the least power), and at the Q = 0.7 setting (each half set to it by its own control) at tt/27 C, ff/125 C and ss/−40 C (`biquad.qtuning.dr_corners`): tone 10 MHz = fc/5, noise integrated over exactly 1 kHz–75 MHz (1.5 fc) |
| biquad.dr_q3_min_db | 52 | 52 | dB | min | DR at Q = 3 by VCQN / VCQP, same conditions and corners: the brief's figure (the customer's table is never eased; see above) |
| biquad.dr_stretch_db | 58 | 58 | dB | min | at VCQ = 0; stretch: printed, gates nothing |
| biquad.gain_min_db | -0.5 | -0.5 | dB | min | the current gain magnitude at 1 MHz at every corner's 40, 50 and 65 MHz settings (VCQN = VCQP = 0) |
| biquad.gain_max_db | 0.5 | 0.5 | dB | max | as above |
| biquad.mc_gain_spread_3sigma_db | 0.5 | 0.5 | dB | max | 30-run Monte Carlo, tt/27 C |
| biquad.power_max_w | 3e-3 | 3e-3 | W | max | VDD x the current from VDD at every corner, setting and VCQ, bias reference branches included (the reference current into IBIAS is taken from VDD), the stage running inside a chain (its inputs fed the interface's DC): a tightening |
| biquad.area_stretch_mm2 | 0.03 | 0.03 | mm² | max | the biquad's bounding box once it is laid out (it is not yet: UNMET.md, stretch.area); stretch |
| cascade.ripple_db | 0.5 | 0.5 | dB | center | the 4th-order 0.5 dB Chebyshev's passband ripple: the window 0.3–0.7 dB |
| cascade.ripple_tol_db | 0.2 | 0.2 | dB | tol | |
| cascade.fc_hz | 50e6 | 50e6 | Hz | center | "fc" is read as the −3 dB point (3.0 dB under the passband peak): the ripple edge is then 50/1.0928 = 45.75 MHz, and the sections are 47.18 MHz / Q 2.94 and 27.31 MHz / Q 0.705. Both readings cannot hold literally; the −3 dB one is the brief's own row and what an anti-alias filter ahead of an ADC is specified by. The window 47.5–52.5 MHz |
| cascade.fc_tol | 0.05 | 0.05 | 1 | tol | |

## The conditions (fixed in Milestone 1; each states where a figure is measured, none eases it)

- **Every corner** is the 15 PVT points: process tt, ss, ff, sf, fs × −40, 27, 125 °C at VDD = 1.8 V
  (`pvt.corners`, `pvt.temps_c`, `pvt.vdd_v`). Supply ±5 % and the kit's capacitance corners (hh/ll) are
  owed, not dropped: f0 is tuned in closed loop and the tuning range holds 4.7–10 MHz of margin at
  both ends (views/biquad/tuning.md), which such shifts use first; they are rows of UNMET.md until measured.
- **Cascade section 2** (27.3 MHz, Q 0.705) is a second instance of the biquad generator with larger
  capacitors (about (50/27.3)² = 3.4 times C2 and C3), not the central biquad's tuning range; the central
  biquad covers section 1 (47.2 MHz, Q 2.94) inside 40–65 MHz and Q 0.7–3.0.
- **Power** counts every branch the cell and its bias draw from VDD, the reference current included,
  as the stage runs inside a chain of identical stages (see the interface below).
- **The interface (Milestone 2)**: a biquad drives an identical biquad in a straight chain, IOUTN →
  next IINN and IOUTP → next IINP. The DC each pin takes or gives is part of the design: IINN takes
  from its driver the DC an identical stage's IOUTN sources (its MP5, about `biquad.interface.drive_ratio`
  × Iref = 150 µA at tt/27 C, step 1), IINP gives its driver as much (an identical stage's MN5 sinks it);
  IOUTN / IOUTP give that DC into a next stage's IINN (0.28–0.60 V over the 15 corners) / IINP (1.15–1.51 V); the DC itself is 9.4–10.5 × Iref. The sinks MNS / MPS
  are sized for it (they take the incoming DC besides the CG and Gm3 currents). The single-stage benches
  model the driver by two named DC sources set to the stage's own output DC (found by the points bench,
  written in `operating_points.json` as `i.IINN` / `i.IINP`) and hold each output at the DC voltage of
  the input it would drive; the two-stage bench (`benches/biquad_chain.spice`) checks that stage 2 of a
  chain keeps the single-stage f0, Q and gain (`biquad.interface.*_tol`) with every margin held.
  Why this connection (numbers in views/biquad/interface.md and the closing note of issue 13): a crossed
  chain (IOUTN → next IINP) saves the incoming DC in the sinks but puts MP5's drain 0.8 V above MP3's;
  matching them needs a cascode on MP3 whose L = 0.15 µm output conductance costs 0.4–1.0 dB of n-half
  gain, and MP3's drain at the IINP level left no headroom at ss/−40 C (the stage collapsed). A split
  output (half of each Gm5 to each next input, zero DC at the pins) left 53 µA of DC at IOUTP from the
  two drain levels. The straight chain matches Gm3 and Gm5 by construction (both drains at the IINN
  level) and costs the incoming DC once per half.
- **Q by sizing**: the core alone (the biquad generated without its Q-enhancement circuit) at its
  50 MHz setting has its Q within `biquad.q_sizing_min`..`q_sizing_max` (0.7–1.0) at every corner.
  Until issue 14 this was read at VCQ = 0 with the amplifiers off; the amplifiers now run at every
  VCQ (issue 14 gates their margins at every setting, and a Q(VCQ) that dips while they turn on
  cannot be tuned), so the full biquad's Q at VCQ = 0 sits below the window by design and the window
  judges the core it was written for. The limits are unchanged.
- **Two Q controls (issue 14)**: VCQN sets the gain of the amplifier on N1 (the n-half), VCQP the one
  on N3 (the p-half). The halves' Rm nodes differ (N1 is loaded by the pfet load MP2 and N3 by the
  nfet MN2), and the ratio of their Q to the amplifier's gain moves with corner, so one control does
  not hold them within 3 % at every corner and Q (the landed design had n 2.65 / p 5.45 at tt/27 C,
  VCQ = VDD; the amplifier probe of the notes +22 % at ff/125 C). The halves are independent for
  signal, as f0 already is per half (VCP, VCN), so each half's Q is set by its own control; the
  benches set both, and the cascade's tuning script will. The Q row's sweeps move both together.
- **Start-up (issue 24)**: the project's own row, never eased later: every bias line, every AC-coupled
  gate and each output's DC current within 1 mV (lines, gates) and 0.5 % (currents) of their settled
  (`.op`) values no later than 100 µs after VDD reaches 1.71 V (VDD − 5 %), for linear supply ramps of
  1 µs, 10 µs, 100 µs and 1 ms from 0 V, with the reference current, the controls, the input DC and the
  output hold voltages ramping with VDD, at every corner (`[biquad.startup]`, `make startup`,
  views/biquad/startup.md). Why: a filter ahead of an ADC is used as soon as its supply is up; the
  landed design's lines, held by pseudo-resistors, came up in ~200 s in ngspice (set by its gmin) and
  in silicon by the pseudo-resistors' leakage, seconds to hours, and nothing in the spec said so. 1 mV
  on a line moves a sink or load current by well under 1 %, inside the tuning loop's reach; 100 µs is
  far below any ADC's own power-up calibration. Under the 1 % THD tone no line or gate may move by
  more than 2 mV over 10 time constants of the slowest line (`drift_tol_v`): a line that rectifies the
  signal would shift the operating point while the filter is in use.

## Every other limit and bench setting

Machine-read like the table above: every key of `spec/limits.toml` that is not a row of the customer's
table, with its value (TOML). The reasons stand beside each value in `spec/limits.toml`. Among them are
the corners and temperatures every corner sweep uses (`pvt.*`) and the process-corner / extraction pair of
the post-layout bench: `gm_stage.bench.corner` (the kit's models) with Magic's typical RC extraction (the
kit's Magic tech file has one extraction style). A test compares both tables with `spec/limits.toml`
in both directions: a limit changed without its row here fails it.

| key | value | what |
|---|---|---|
| biquad.margin_min_v | `0.05` | every saturated device, Vds - Vdsat, at every setting used |
| biquad.f0_nominal_hz | `50000000.0` | the setting whose Q is set by sizing alone (no Q-enhancement) |
| biquad.q_sizing_min | `0.7` |  |
| biquad.q_sizing_max | `1.0` |  |
| biquad.checks.step_f0_rel | `0.15` |  |
| biquad.checks.step_q_rel | `0.25` |  |
| biquad.checks.phase90_f0_rel | `0.05` | the -90 degree point of the AC response against the fitted f0 |
| biquad.checks.phase90_q_rel | `0.1` | /H(f90)/ / /H(0)/ against the fitted Q |
| biquad.checks.step_growth_max | `1.0` | ringing envelope, last third over first third of the step: > 1 grows (RHP) |
| biquad.recheck.corners | `[["tt", 27.0], ["ff", 125.0], ["ss", -40.0]]` | CI's short form (issue 39): typical and both extremes; the step re-run at VCQ = VDD here, every other figure at every corner it is written |
| biquad.recheck.f0_rel_tol | `0.002` | a fresh figure against the committed one, the same deck at the same setting |
| biquad.recheck.q_rel_tol | `0.005` | as above |
| biquad.recheck.gain_abs_db | `0.02` | as above |
| biquad.recheck.power_rel_tol | `0.002` | as above |
| biquad.recheck.margin_abs_v | `0.002` | as above |
| biquad.recheck.drive_abs_tol | `0.002` | the interface-DC error (a fraction) |
| biquad.recheck.step_growth_abs | `0.05` | the step's late / early ringing envelope (the RHP verdict is at 1.0) |
| biquad.recheck.dr_abs_db | `0.05` | DR: the fresh output over the fresh noise |
| biquad.recheck.noise_rel_tol | `0.005` | the noise over the band |
| biquad.recheck.iout_rel_tol | `0.005` | the output at the committed 1 % THD amplitude |
| biquad.recheck.dr_thd_window | `0.01` | the fresh THD at the committed amplitude within [1 - this, 1] x thd_max: the amplitude is the 1 % THD point to ~0.6 % |
| biquad.dr.tone_hz | `10000000.0` | fc / 5 |
| biquad.dr.noise_f_lo_hz | `1000.0` | output noise integrated over 1 kHz .. 1.5 fc |
| biquad.dr.noise_f_hi_hz | `75000000.0` |  |
| biquad.dr.noise_points_per_decade | `20` |  |
| biquad.dr.corners | `[["tt", 27.0], ["ff", 125.0], ["ss", -40.0], ["sf", -40.0]]` | DR at the sizing Q: typical, both extremes, and sf/-40 C (the least power) |
| biquad.dr.thd_max | `0.01` | the distortion that sets the largest signal |
| biquad.dr.amp_lo_a | `1e-06` | bisection bracket of the input amplitude (A peak, in all) |
| biquad.dr.amp_hi_a | `0.002` |  |
| biquad.dr.bisection_steps | `12` | a fixed count: the bracket narrows to 2^-12 of its log width |
| biquad.dr.thd_settle_periods | `10` | tone periods simulated before the one that fourier analyses |
| biquad.dr.thd_points_per_period | `200` |  |
| biquad.dr.thd_dft_periods | `2` | tone periods kept after the settling ones: the project's DFT runs over them all |
| biquad.dr.thd_dft_floor | `0.01` | THD readings compared only above this fraction of thd_max (below: solver residue) |
| biquad.dr.thd_dft_tol_db | `0.3` | fourier against the project's DFT: fundamental and THD, each within this |
| biquad.dr.noise_cross_rel_tol | `0.02` | the band and sweep integrals against ngspice's onoise_total over the same spans |
| biquad.dr.noise_tail_points | `10` | lin points of ngspice's run over the sweep's tail past noise_f_hi_hz |
| biquad.dr.noise_check_f_hz | `[1000000.0, 30000000.0]` | the noise density checked against a composition of devices alone |
| biquad.dr.noise_check_cover | `0.9` | the devices composed carry at least this share of the density's power |
| biquad.dr.noise_check_rel_tol | `0.25` | composition against the bench's density (amplitude): a factor 2 in power fails |
| biquad.dr.noise_check_id_rel_tol | `0.01` | a device alone at the bench's terminal voltages carries the bench's current |
| biquad.qtuning.vcq_points | `19` | 0 .. VDD, both rails included: Q non-decreasing from each point to the next |
| biquad.qtuning.q_rel_tol | `0.02` | a matched setting (Q 0.7, 1.5, 3): the sum's Q within 2 % of the target |
| biquad.qtuning.q_half_rel_tol | `0.01` | each half's Q within 1 % of it (secant steps on the half's own control) |
| biquad.qtuning.q_iterations | `4` | secant steps per matched setting |
| biquad.qtuning.halves_rel_max | `0.03` | at each matched setting the n-half's Q within 3 % of the p-half's (issue 14, item 3) |
| biquad.qtuning.match_q | `[0.7, 1.5, 3.0]` | the Q settings where the halves are held together |
| biquad.qtuning.match_corners | `[["tt", 27.0], ["ff", 125.0], ["ss", -40.0]]` | typical and both extremes |
| biquad.qtuning.dr_corners | `[["tt", 27.0], ["ff", 125.0], ["ss", -40.0]]` | DR at Q = 0.7 and Q = 3 (issue 14, item 4) |
| biquad.attempts.corners | `[["tt", 27.0], ["ff", 125.0]]` | the amplifier designs side by side: typical and the hot fast corner |
| biquad.attempts.vcq_points | `10` | both controls together, 0 .. VDD: the bracket of the Q = 3 setting |
| biquad.attempts.jobs_per_design | `2` | ngspice runs of one design's sweep at once |
| biquad.tuning.targets_hz | `[40000000.0, 50000000.0, 65000000.0]` |  |
| biquad.tuning.step_order | `[1.0, 0.8, 1.25]` | bias steps tried, in this order; the first covering 40-65 MHz wins |
| biquad.tuning.vcp_lo_v | `0.0` | grid of both controls (point k: VCP for the n-half, VCN for the p-half) |
| biquad.tuning.vcp_hi_v | `1.8` |  |
| biquad.tuning.vcn_lo_v | `0.0` |  |
| biquad.tuning.vcn_hi_v | `1.8` |  |
| biquad.tuning.grid_points | `37` |  |
| biquad.tuning.edge_iterations | `7` | bisection steps on the low-f0 end of each half's valid range |
| biquad.tuning.target_iterations | `10` | secant steps per target (both halves in each run) |
| biquad.tuning.f0_rel_tol | `0.001` | a target is met when the half's fitted f0 is this close |
| biquad.bias.law | `"ptat"` | Iref = iref_a x step x T / 300 K |
| biquad.bias.iref_a | `1.5e-05` | into IBIAS at 300 K and step 1.0 (the Rm loads then carry 10 x) |
| biquad.bias.steps | `[0.8, 1.0, 1.25]` | coarse bias-scale setting, chosen per corner by the tuning search |
| biquad.bench.f_start_hz | `100000.0` | AC sweep, decade points |
| biquad.bench.f_stop_hz | `1000000000.0` |  |
| biquad.bench.points_per_decade | `40` |  |
| biquad.bench.fit_f_lo_hz | `1000000.0` | the f0 / Q figure: second-order rational fit over this band |
| biquad.bench.fit_f_hi_hz | `150000000.0` |  |
| biquad.bench.full_f_lo_hz | `1000000.0` | every pole (stability): high-order rational fit, orders den / num |
| biquad.bench.full_f_hi_hz | `1000000000.0` |  |
| biquad.bench.full_den_order | `8` |  |
| biquad.bench.full_num_order | `7` |  |
| biquad.bench.reltol | `0.0001` | ngspice reltol of every biquad bench: the default 1e-3 leaves ~1 mV on the filtered lines, which moved f0 by 0.5 % at sf/125 C |
| biquad.bench.step_a | `2e-06` | input current step of the transient check (1.3 % of the bias) |
| biquad.bench.step_dt_s | `5e-11` |  |
| biquad.bench.step_t_stop_s | `1.6e-07` |  |
| biquad.bench.step_t0_s | `5e-09` |  |
| biquad.interface.drive_ratio | `10.0` | IINN takes, IINP gives, drive_ratio x Iref: what a driving identical stage's MP5 / MN5 carry |
| biquad.interface.f0_rel_tol | `0.01` | two-stage bench: stage 2's f0 against the single-stage bench at the same setting |
| biquad.interface.q_rel_tol | `0.02` | stage 2's Q against the single stage's |
| biquad.interface.gain_tol_db | `0.1` | stage 2's gain at 1 MHz against the single stage's |
| biquad.interface.hold_solves | `5` | outputs re-held at the inputs' DC (the points bench also re-sets the driver model to the stage's own output DC) and the op re-solved, a fixed count |
| biquad.interface.drive_rel_tol | `0.005` | the points bench's driver model against the output DC it copies: a point off by more is not settled (invalid) |
| biquad.interface.figure_corners | `[["tt", 27.0], ["ss", -40.0], ["ff", 125.0]]` | where stage 2's figures are held to the single stage's (margins: every corner) |
| biquad.powerup.settle_tol_v | `0.005` | every bias line / high-impedance node: the power-up transient's settled value against the .op (issue 13, item 4) |
| biquad.powerup.ramp_s | `1e-05` | VDD and every source from it ramp linearly from 0 over this time |
| biquad.powerup.t_stop_s | `300.0` | simulated time of the power-up transient |
| biquad.powerup.steps_min | `300` | largest time step = t_stop_s / steps_min |
| biquad.powerup.method | `"gear"` | integration method of the power-up transient |
| biquad.powerup.reltol | `1e-05` | ngspice reltol for its .op and transient |
| biquad.powerup.gmin | `1e-12` | ngspice's default, written out (with the issue-14 pseudo-resistor filters it set the lines' simulated power-up time; the res_xhigh_po filters of issue 24 carry far more) |
| biquad.powerup.settle_window_frac | `0.1` | settled: over the last 10 % of t_stop each node moves by at most |
| biquad.powerup.settle_drift_frac | `0.1` | this fraction of settle_tol_v, and so does the geometric tail of the last two windows |
| biquad.powerup.settle_floor_v | `0.0001` | a last-window move below this: no tail estimated (solver resolution) |
| biquad.powerup.corners | `["tt", "ss"]` | the power-up test's corners, paired with temps_c, each at its f0_nominal_hz setting |
| biquad.powerup.temps_c | `[27.0, -40.0]` |  |
| biquad.powerup.check_method | `"trap"` | independent check: the same power-up integrated by trap |
| biquad.powerup.check_tol_v | `0.0005` | settled values against gear's, .op values against benches/oppoint.spice's |
| biquad.powerup.check_settle_rel | `0.2` | the slowest node's power-up time against gear's |
| biquad.startup.vdd_ready_v | `1.71` | the deadline counts from when VDD first reaches this (VDD - 5 %) |
| biquad.startup.deadline_s | `0.0001` | every line, gate and output current in its band no later than this after vdd_ready_v (issue 24) |
| biquad.startup.line_tol_v | `0.001` | every bias line and AC-coupled gate within this of its settled (.op) value |
| biquad.startup.current_rel_tol | `0.005` | each output's DC current (IOUTN, IOUTP) within this of its settled (.op) value |
| biquad.startup.ramps_s | `[1e-06, 1e-05, 0.0001, 0.001]` | linear VDD ramps from 0; the reference, controls and held pins ramp with it |
| biquad.startup.hold_s | `0.0005` | simulated time past the ramp's end (the band must hold to the end) |
| biquad.startup.tmax_s | `2e-07` | largest time step |
| biquad.startup.ramp_steps_min | `50` | and at most ramp / this during a short ramp |
| biquad.startup.ci_corners | `[["tt", 27.0], ["ss", -40.0], ["ff", 125.0]]` | the test's runs (typical, both extremes), each at its f0_nominal_hz setting |
| biquad.startup.ci_ramps_s | `[1e-05, 0.001]` | the test's ramps (make startup runs every ramp at every corner) |
| biquad.startup.tau_f_start_hz | `10.0` | the lines' time constants from their impedance at the op point (benches/biquad_tau.spice): sweep start |
| biquad.startup.tau_f_stop_hz | `100000000.0` | sweep stop |
| biquad.startup.tau_points_per_decade | `40` |  |
| biquad.startup.tail_ratio | `10.0` | the transient's tail: from 10 x its band into its band, ln(10) time constants |
| biquad.startup.tau_rel_tol | `0.25` | the slowest trace's tail against the slowest line's time constant (a factor of 2 cannot pass) |
| biquad.startup.drift_tol_v | `0.002` | under the 1 % THD tone every line and gate's mean within this of its no-signal value |
| biquad.startup.drift_tau_count | `10` | the drift run lasts this many time constants of the slowest line |
| biquad.startup.drift_avg_periods | `50` | the mean is taken over this many tone periods at the end |
| biquad.startup.drift_points_per_period | `40` | largest step of the drift run: a tone period over this |
| biquad.startup.drift_corners | `[["tt", 27.0], ["ss", -40.0]]` | typical and one extreme (the slowest lines) |
| pvt.corners | `["tt", "ss", "ff", "sf", "fs"]` |  |
| pvt.temps_c | `[-40.0, 27.0, 125.0]` |  |
| pvt.vdd_v | `1.8` |  |
| devices.l_um | `[0.15, 0.25, 0.5, 1.0, 2.0]` |  |
| devices.w_finger_um | `5.0` | reference device: 2 fingers of 5 um, S/D areas as the MOS drawer draws them |
| devices.nf | `2` |  |
| devices.vgs_step_v | `0.02` | 0 .. vgs_max_v, by op points (a DC sweep computes no capacitances) |
| devices.vgs_max_v | `1.8` |  |
| devices.vds_v | `0.5` | /Vds/ at every corner, Vsb = 0 |
| devices.tt_extra | `[[0.2, 0.0], [0.9, 0.0], [0.5, 0.4]]` | (/Vds/, Vsb) added at tt / 27 C |
| devices.stale_rtol | `0.0001` | a regenerated table against the committed one (6 printed digits) |
| devices.lookup_gm_tol | `0.03` | lookup's W and Vgs re-simulated: gm within 3 % of the target |
| sizing.gm_vs_dc_slope_tol | `0.02` | gm from op against the DC-sweep slope: 2 % |
| sizing.cgg_vs_ac_tol | `0.05` | Cgg from op against Im(Y_in)/w of an AC run: 5 % |
| signoff.klayout_drc_max | `0` | sky130A_mr.drc with feol, beol, offgrid |
| signoff.klayout_drc_groups | `["feol", "beol", "offgrid"]` | the kit deck's rule groups the gate runs, each by its own switch |
| signoff.magic_drc_max | `0` | drc(full) |
| signoff.magic_drc_style | `"drc(full)"` | Magic's DRC style, read back from Magic (its default drc(fast) lacks LU, nwell.4, licon.16) |
| signoff.magic_extract_style | `"ngspice()"` | Magic's extract style (LVS and PEX), read back: the kit's nominal R and C, between its RC-corner variants |
| signoff.npc_check_max | `0` | own check: every poly contact inside NPC (licon.15) |
| signoff.via_redundancy_max | `0` | own check: vias between two wide wires (tech.WIDE_WIRE) with too few cuts |
| signoff.latchup_max | `0` | own check: diffusion farther from a tap of the other kind than LU.2 / LU.3 allow |
| signoff.ring_check_max | `0` | own check, cells with a guard ring: open loop, narrow or uncontacted ring, open met1 |
| signoff.via_cuts_min | `2` | a single cut between a rail or bus and its next layer is one open away from a fault |
| gm_stage.bench.corner | `"tt"` |  |
| gm_stage.bench.temp_c | `27.0` |  |
| gm_stage.bench.vdd_v | `1.8` |  |
| gm_stage.bench.vg_v | `0.72` | GP = GN |
| gm_stage.bench.vout_v | `0.9` |  |
| gm_stage.bench.vcp_v | `0.0` |  |
| gm_stage.bench.vcn_v | `1.8` |  |
| gm_stage.pex.gm_delta_max | `0.05` |  |
| gm_stage.pex.g_delta_max | `0.1` |  |
| gm_stage.pex.c_delta_max | `0.15` |  |
| gm_stage.pex.gm_min_s | `0.0004` | sanity windows of the schematic figures at the stated bias |
| gm_stage.pex.gm_max_s | `0.0015` |  |
| gm_stage.pex.g_min_s | `2e-06` |  |
| gm_stage.pex.g_max_s | `2e-05` |  |
| gm_stage.pex.c_min_f | `1.5e-13` |  |
| gm_stage.pex.c_max_f | `4e-13` |  |
| gm_stage.pex.pole_min_hz | `1000000.0` |  |
| gm_stage.pex.pole_max_hz | `20000000.0` |  |
