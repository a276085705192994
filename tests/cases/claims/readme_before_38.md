# Heliq: tunable current-mode VHF lowpass biquad on SKY130

A 50 MHz anti-alias biquad with Q-enhancement (Wu & Hsu, JSSC 1996) on SKY130 at 1.8 V, built
by a typed Python generator (netlist, GDS, LEF from one parameter object) and signed off with
the field's tools: KLayout and Magic DRC, Magic extraction with netgen LVS, Magic RC extraction
with ngspice re-simulation.

## Two commands

```
make        # set-up (venv from requirements.txt), every view, every sign-off gate, reports and pictures
make test   # set-up, then the tests: parameters, geometry, sign-off gates, damaged layouts
```

Parallelism: `make NPROC=2` limits both make's parallel jobs and the tool runs each Python step starts
at once (HELIQ_JOBS); the default is `nproc`, one ngspice thread per run, so a 2-core machine runs two.

Nothing else needs installing: the machine image has the tools (KLayout, Magic, netgen,
ngspice 45) and the kit in `$PDK_ROOT` (sky130A; `PDK_ROOT` must be set, `PDK` unset or `sky130A`).

Both commands start with `make kit`, the kit and tool check (`heliq/kit.py`, run with the base Python before
the venv is made). It fails, one line `kit check FAILED: ...` for each thing missing, when `PDK_ROOT` is unset or
its folder is absent, `PDK` names another kit (for example `nokit`), a kit file that a flow reads is missing or
empty, or klayout, magic, netgen or ngspice is not on PATH; then no view, sign-off, simulation or test runs. The
test session runs the same check before its first test (exit 3), and a test that is skipped or marked xfail
fails the session. No command runs the tests without the kit and the tools.

`make help` lists the other targets; `make devices` regenerates the committed gm/Id tables alone, `make biquad` the biquad's netlist and tuning views and
`make qtuning` its Q by the two Q controls (VCQN for the n-half, VCQP for the p-half) at every corner, stability,
the halves matched and the dynamic range at Q 0.7 and 3, `make attempts` the Q-enhancement amplifier designs side
by side (`views/biquad/dr_attempts.md`), `make dr` the dynamic range at VCQ = 0 at four corners, `make interface` the two-stage chain at every corner and setting and the
power-up transients of the bias lines, and `make startup` the start-up after power-up (every corner, four supply
ramps, the lines' time constants, drift under signal, the bias-filter designs side by side; after `make dr`)
(`make` does all of them when their sources change; on 8 cores
the tuning search takes ~12 min, then the Q tuning, the attempts, DR and interface together ~45 min, and the
start-up flow 9-16 min beside them). `make fuzz N=100` draws N random valid parameter
sets of every layout primitive (fixed seed) and signs each off: KLayout and Magic DRC, NPC, vias,
latch-up, LVS and, for guard rings, the ring check; it writes `views/fuzz/fuzz.md` and keeps the first
failing set of each kind in `tests/cases/fuzz/`. `make test` runs the first 20 sets of each.

## Layout of the repository

| path | what |
|---|---|
| `heliq/tech.py` | layers with GDS numbers, the design-rule table (with SKY130 rule IDs), model names, the kit's files that the flows read (`KIT_FILES`, read through `kit_file`) |
| `heliq/kit.py` | the kit and tool check that `make`, `make test` and the test session run first |
| `heliq/primitives/` | own device drawers: finger rows with tap columns (`row`), MOSFET (one drawer, two polarities), interdigitated pair with dummies (`pair`), guard rings (`ring`), tap rows, MIM, via stacks; the poly resistor (`res`, res_high_po: netlist view, its drawer comes with the biquad layout) |
| `heliq/cells/` | cells; each returns one `Cell` with pins, netlist and layout from one frozen parameter object (the biquad's `bias`, `rm_stage`, `gm35`, the Q-enhancement amplifiers (`qamp_dpt`, the chosen design; `qamp` the Milestone 2 reference; `qamp_lcs`, `qamp_cs` the other designs of issue 14, side by side in `attempts`) and `biquad` are netlist-level `Circuit`s until their layout is drawn) |
| `heliq/signoff/` | runners: KLayout DRC, Magic DRC, NPC check, via redundancy, latch-up distance, ring continuity, extraction + LVS, RC extraction + re-simulation |
| `heliq/fuzz/` | random valid parameter sets per primitive (`gen`), their sign-off on arrays with every marker charged to its set (`array`, `run`), the report and the regression cases |
| `heliq/runs.py` | one run folder per tool run, the ngspice set-up (kit spinit, one thread), measure and raw-file readers |
| `heliq/sizing/` | the paper's equations (`paper`), Chebyshev sections (`chebyshev`), ngspice op points and the paper's node sums (`oppoint`), gm/Id tables and lookup (`devices`) |
| `heliq/benches/` | bench runners (`biquad`: op, AC, step, the driver model of the interface; `fit`: rational and step fits; `dr`: noise over exactly the band, 1 % THD with the project's DFT; `noise_check`: the noise density composed from devices simulated alone; `chain`: two stages in series; `powerup`: the bias lines powered up from 0 V), the tuning search (`tuning`), Q by the two Q controls (`qtuning`) and its gates (`qgates`), and the flows (`biquad_flow`, `qflow`, `attempts`, `drflow`, `iflow`) |
| `heliq/views/` | writers of the human-read views (markdown tables, plots) |
| `flow/` | the tool scripts: Magic Tcl, KLayout DRC deck and picture script |
| `benches/` | ngspice benches (control scripts) |
| `spec/limits.toml` | every limit of the project |
| `spec/README.md` | the customer's table (held once in `spec/brief.toml`), each limit beside it (none eased), the conditions and the interface, which `limits.toml` follows |
| `spec/checklist.toml` | every deliverable, row, view and planted fault of the customer's brief with the artefact or test that proves it built (`heliq/checklist.py`) |
| `views/<cell>/` | committed views: SPICE netlist, LEF, sign-off report |
| `views/fuzz/` | the fuzz report: sets tried, clean, areas, latch-up distance on the largest set, first failure (`make fuzz`) |
| `views/devices/` | gm/Id tables of nfet_01v8 / pfet_01v8 at every corner (`make devices`), and what they hold |
| `views/biquad/` | the biquad's netlist, `operating_points.json`, `tuning.md`, `headroom.md`, `tuning.json`, `plots/` (`make biquad`); `q_tuning.md` / `.json`: Q by VCQN / VCQP at every corner, monotonicity, amplifier margins, the halves, stability, DR at Q 0.7 and 3 (`make qtuning`); `dr_attempts.md` / `.json`: the amplifier designs of issue 14 (`make attempts`); `dr.md` / `.json`: DR at VCQ = 0 (the 50 MHz setting) at four corners (`make dr`); `interface.md` / `.json`: the two-stage chain and the power-up transients (`make interface`); `startup.md` / `.json`: start-up within 100 us of power-up at every corner and ramp, drift under signal, the bias-filter designs (`make startup`) |
| `tests/` | the tests; `tests/cases/` the project's own inputs (planted faults, crafted results), `tests/fixtures/` outside files (the c-nokit case of issue 37) |
| `UNMET.md` | the one list of what is not met: figures short of their limit, items of the brief not built, stretch rows (CI prints it) |

Generated output (GDS, extraction, waveforms, logs, pictures) goes to `build/` and is never committed.
