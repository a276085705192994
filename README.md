# Heliq: tunable current-mode VHF lowpass biquad on SKY130

A tunable current-mode lowpass biquad with Q-enhancement on SKY130 at 1.8 V, for a 50 MHz anti-alias filter,
after Wu & Hsu, "The Design of CMOS Continuous-Time VHF Current and Voltage-Mode Lowpass Filters with Q-Enhancement
Circuits" (Section II, the wideband current amplifier; Section III-A, the current biquad; Section III-C, the
Q-enhancement circuit). What `make` and `make test` build today, block by block:

- **The biquad** is a transistor-level netlist (`views/biquad/biquad.spice`) written by a typed Python generator
  from frozen parameter objects, and measured in ngspice with the kit's models: f0 tuning at the 15 corners, Q by
  its two Q controls, dynamic range, a two-stage chain, start-up after power-up (`views/biquad/`). It has no
  layout: no GDS, no LEF, no DRC, LVS or extraction of it or of its blocks (`bias`, `rm_stage`, `gm35`, the
  Q-enhancement amplifiers); UNMET.md lists these as not built.
- **gm_stage** is the one laid-out cell: a test cell drawn on its own (the push-pull transconductor of the
  paper's Section II with its triode degeneration and a MIM load, not an instance inside the biquad). `make`
  writes its netlist, GDS and LEF from one parameter object and signs it off with KLayout and Magic DRC, the
  project's own NPC, via and latch-up checks, Magic extraction with netgen LVS, Magic RC extraction with an
  ngspice re-simulation, and its own check of the written LEF read back against the written GDS
  (`views/gm_stage/signoff.md`).
- **The layout primitives** (MOSFET rows, interdigitated pair, guard ring, tap row, MIM capacitor, and gm_stage)
  are drawn from random valid parameter sets and signed off in DRC and LVS by `make fuzz` (`views/fuzz/fuzz.md`);
  they have no LEF and no extraction.

UNMET.md is the one list of what is not met or not built, figures with their measured values among them.

## Two commands

```
make        # set-up (venv), the committed views, the laid-out cells' layout, sign-off and report, the fuzz
make test   # set-up, then the tests: parameters, geometry, sign-off gates, damaged layouts, simulations
```

Parallelism: `make NPROC=2` limits both make's parallel jobs and the tool runs each Python step starts
at once (HELIQ_JOBS); the default is `nproc`, one ngspice thread per run, so a 2-core machine runs two.

The machine image has the tools (KLayout, Magic, netgen, ngspice 45) and the kit in `$PDK_ROOT` (sky130A;
`PDK_ROOT` must be set, `PDK` unset or `sky130A`); the Python packages come from `requirements.txt` into the
venv. The tests also apply patches with GNU patch, which `.ci/run` installs with apt-get when it is absent.

Both commands start with `make kit`, the kit and tool check (`heliq/kit.py`, run with the base Python before
the venv is made). It fails, one line `kit check FAILED: ...` for each thing missing, when `PDK_ROOT` is unset or
its folder is absent, `PDK` names another kit (for example `nokit`), a kit file that a flow reads is missing or
empty, or klayout, magic, netgen or ngspice is not on PATH; then no view, sign-off, simulation or test runs. The
test session runs the same check before its first test (exit 3), and a test that is skipped or marked xfail
fails the session. No command runs the tests without the kit and the tools.

`make help` lists every target and the laid-out cells (CELLS). The targets of the biquad's netlist and its
simulations (no layout), each also part of `make`, which re-runs a flow only when its sources change:

- `make devices`: the committed gm/Id tables alone (`views/devices/`);
- `make biquad`: the biquad's netlist and the tuning search at every corner (`views/biquad/tuning.md`);
- `make qtuning`: Q by the two Q controls (VCQN for the n-half, VCQP for the p-half) at every corner, stability,
  the halves matched and the dynamic range at Q 0.7 and 3 (`views/biquad/q_tuning.md`);
- `make attempts`: the Q-enhancement amplifier designs side by side (`views/biquad/dr_attempts.md`);
- `make dr`: the dynamic range at VCQ = 0 at four corners (`views/biquad/dr.md`);
- `make interface`: the two-stage chain at every corner and setting and the power-up transients of the bias lines
  (`views/biquad/interface.md`);
- `make startup`: the start-up after power-up (every corner, four supply ramps, the lines' time constants, drift
  under signal, the bias-filter designs side by side; after `make dr`) (`views/biquad/startup.md`).

The biquad's flows are the long part of `make`: each runs ngspice at every corner and setting it names.

`make test` also runs the short form of every bench (`tests/test_recheck.py`; alone: `make recheck`): the
committed figures of the spec table are re-simulated from their committed settings, with the committed netlist,
and held against the committed values and the spec (`heliq/benches/recheck.py`, `recheck_gates.py`):

- every setting in `tuning.json`, `q_tuning.json` and `dr.json`, at every corner where it is written (f0, Q, gain,
  power, margins, interface DC, each half's f0 and Q, the fit's right-half-plane verdict), one run per corner;
- every DR row (VCQ = 0 at four corners, Q 0.7 and 3 at three): a fresh noise run, and a fresh THD run at the
  row's committed 1 % THD amplitude, whose THD must lie within 1 % below 1 % THD (so that amplitude is the
  1 % THD point within about 0.6 %); DR is the fresh output over the fresh noise;
- at tt/27 C, ff/125 C and ss/-40 C: the step at VCQ = VDD and the tuning search's grid (f0_max; the bracket
  that the refined f0_min must lie in).

Each fresh figure must lie within its tolerance (`[biquad.recheck]` in `spec/limits.toml`) of the committed one.
The project's gates, run on the fresh figures, must find the same shortfalls as on the committed ones. Each
shortfall must be a row of UNMET.md that names its corner and gives its fresh value. Faked committed results
(`tests/cases/recheck/`), among them issue 39's input (DR at Q = 3, ss/-40 C, stored as 52.5 dB; the netlist
gives 45.43 dB, in `views/biquad/q_tuning.json` from `make qtuning` and again in `make recheck` at commit 403b23c),
must fail.

The short form does not re-simulate:
- the tuning grid and its edge bisection at the other twelve corners (there the f0 range is held against its
  halves', and its 40 and 65 MHz settings are re-simulated);
- the core-alone Q by sizing (`tuning.json` keeps no setting of it);
- the DR bisection itself (`tests/test_drflow.py` and `tests/test_qtuning.py` run it at tt/27 C, at VCQ = 0 and
  at Q = 3);
- the rejected amplifier designs (`dr_attempts.json`);
- the interface chain, power-up and start-up (`tests/test_chain.py`, `test_powerup.py` and `test_startup.py`
  re-run them at their own corners).

`make test` also holds, on crafted inputs and with no simulation, every least, worst or greatest value that a gate
judges or a view reports (unequal inputs in both orders, so min taken for max fails), every tolerance and limit
(a case just inside and one just past it on each side, read from its own key of `spec/limits.toml`), every first or
last sample that decides a verdict (a node that leaves its band after entering it), and every missing or
non-numeric figure (a failure named "not measured", never a default that passes) (issue 40). Where such a lookup
ran only inside a simulation, it is a pure function that the run calls and the tests call. `tests/test_onesite.py`
applies the issue's eight deliberate one-site bugs, issue 41's two in the LVS verdict, issue 42's five in the
LEF writer and the LEF check, issue 50's six in the checks that a tool run finished, issue 51's eleven in the DRC
groups and styles and issue 52's twenty-four in the terms of the LEF verdict, its readers, the LVS verdict and the
check that a GDS holds the cell a step runs on (`tests/cases/onesite/*.patch`, each naming the tests that must
catch it) to a copy of the tree and requires those tests to fail there and pass on the unpatched copy. What these
tests do not hold: a one-site change that no input can tell apart from the original (the first or last element of
a one-element result, the order in which equal settings are grouped; in the LEF check, whether power or ground is
decided first for a port, since a port on both bulks raises; in the KLayout gate, the check that a group's report
exists, since reading a missing report raises too; in `flow/magic_drc.tcl`, its `drc check`, since Magic checks a
cell read from GDS at `drc catchup` without it), the order of names inside an error message, worker counts and
run-folder names.

LVS (`heliq/signoff/lvs.py`, the same verdict for gm_stage and for every fuzzed set) passes a cell when netgen's
JSON shows the same devices by model and the same net count on both sides, no bad net or element, no property
error (netgen compares W and L within the kit's tolerances, `sky130A_setup.tcl`: 1 % for the MOSFETs and the MIM
capacitor), every schematic port paired, and when the extracted layout's `.subckt` line lists the schematic's
ports in the same order. netgen pairs pins by name and ignores their order; a parent instances a cell by
position, so the order is the cell's interface (issue 41). A fuzzed set without devices (the tap row, one port)
passes when Magic extracts no device and the same ports in the same order. `tests/test_lvs_damage.py` runs the
issue's cases c-lvs-ports-sizes (copied to `tests/fixtures/c-lvs-ports-sizes/`) and, from the committed
netlist and from one set of each fuzzed primitive with devices, two swaps of two ports and one device's W and L
1.1 x the kit's tolerance above and below (each must fail, on its own term) and 0.9 x inside (each must match).
What LVS does not catch: a W or L within the kit's tolerance, which netgen passes by design.

The LEF is a checked view (`make lef`, `heliq/signoff/lef.py`, issue 42). The check reads the written LEF and the
written GDS back from their files, never from the generator's objects, and takes the GDS layer of each LEF
layer from the kit's LEF/DEF layer map (`sky130A.map`). It fails a cell when any of these holds:
- a PIN's RECT does not hold exactly that pin's GDS label (on its layer's pin or label purpose), or a label of
  the pin lies outside its RECTs;
- a RECT is not covered by the GDS's pin shapes and by the drawn metal of its layer;
- a pin is missing or extra against the GDS labels and the schematic's ports;
- a pin's DIRECTION or USE is not the one its port has in the schematic. The port on the pfet bulks is the
  power pin (INOUT, POWER) and the one on the nfet bulks the ground pin (INOUT, GROUND). A port on a drain or
  source is an OUTPUT, one on gates (and passive devices) an INPUT, one on passive devices alone INOUT; every
  pin that is not a supply is SIGNAL or ANALOG;
- SIZE differs from the GDS boundary (prBoundary), the boundary's lower-left corner is not the LEF's origin, or
  MACRO or FOREIGN names another cell.

A LEF that the reader cannot read in full raises, and so does an ORIGIN or FOREIGN offset other than 0 0. The
tests run this check on every cell with a LEF (CELLS: gm_stage) and on the issue's cases c-lef-pins (copied to
`tests/fixtures/c-lef-pins/`). They also run the same damage derived from the committed LEF
(`tests/test_lef_check.py`), damage to the GDS under a good LEF, and KLayout's own LEF reader on each LEF
(`tests/test_lef_read.py`). Each term of the verdict also fails alone, while every other term stays clean, for
each coordinate and each side (`tests/test_lef_terms.py`, issue 52): the cases c-lef-terms (FOREIGN renamed, the
boundary moved up and down 5 nm; the README and the LEF copied to `tests/fixtures/c-lef-terms/`, the two GDS files
derived from the written GDS by the README's recipe, GDS files not being committed); MACRO alone and FOREIGN alone
renamed; the boundary moved one grid step each way; each edge of each pin moved in to its label (passes) and one
step past it (fails); a schematic port with no pin and no label, a GDS label of no port, a pin of no schematic port
or of no GDS label, a pin with no RECT; the pins' labels on one purpose alone (passes) and a stray label on one
purpose alone (fails); the layout's shapes inside a child cell (passes); and every DIRECTION and USE for each port
kind. What the check does not hold: the OBS section. Whether it covers all metal that is not a pin is not judged.
The fuzzed primitives have no LEF.

A tool run that did not finish fails its gate, whatever output it left (issue 50). Every tool runs through one
function (`heliq/runs.py`, `run_tool`) with its input closed. A run whose exit status is not 0 raises before any of
its output is read: KLayout exits 1 when a deck or script stops with an error, ngspice on a fatal error or
`quit 1`, and a tool killed by a signal is caught the same way. Before, the gates read the report database that
KLayout writes even when its deck stopped before its first rule, as "0 violations". Magic and netgen exit 0
whatever happens, so each runs through a driver that writes a done file as its last act, only when every part ran
without an error:
- Magic reads the kit's magicrc as one script (`flow/magic_rc.tcl`) and then the flow script
  (`flow/magic_run.tcl`). A magicrc that stopped before its `tech load` used to leave Magic DRC running on Magic's
  default technology, finding nothing;
- netgen reads the kit's setup as one script (`flow/netgen_setup.tcl`, through `flow/netgen_lvs.tcl`). By itself,
  netgen skips a setup line that fails and goes on to compare, and can still match.

Our own KLayout scripts (`flow/npc_check.drc`, `via_redundancy.py`, `latchup_check.py`, `ring_check.py`) and every
bench deck (`benches/*.spice`, run through `run_ngspice`) write a done file as their last line, so one that ends
itself early without an error (a Ruby `exit`, a bare `quit`) fails too. A sign-off step whose tool did not finish
exits 1 with "FAIL, not judged" and writes no record; the record of an earlier run is removed first.
`tests/test_tool_stops.py` runs the issue's cases c-drc-crash (copied to `tests/fixtures/c-drc-crash/`). It also
runs, for every other sign-off gate that runs a tool, a damaged copy of its script or of the kit file it reads
that stops part-way after its output, once with an error and once ending early without one.
`tests/test_bench_stops.py` stops each ngspice bench deck with an error after its first output.

What this does not hold: a kit file, which carries no done line of the project's, that ends itself early without
an error. The kit's DRC deck with a Ruby `exit`, and the kit's netgen setup with a `return`, count as finished:
KLayout exits 0, and the netgen driver writes its done file.

The DRC gates run the rule groups and styles they name, and the report says what ran (issue 51). The kit's
KLayout deck skips a rule group silently when its switch is not given: with `offgrid` left out of its run
variables, an off-grid shape passed as 0 violations while the report's typed row still read "feol+beol+offgrid".
Now the gate runs the deck once per group the spec names (`signoff.klayout_drc_groups`: feol, beol, offgrid),
each with its own switch alone, and reads the rules each run listed from its report database. A group that ran
no rule fails, and so does a rule listed by two groups. The report row names each group and its rule count
from the record (on gm_stage: feol 83, beol 78, offgrid 75 rules; `make report` at commit f862e59). The groups are
independent in the deck; the tests compare their union with one run of the deck with every switch on. Magic is
given the spec's DRC style (`signoff.magic_drc_style`, drc(full)) and extract style
(`signoff.magic_extract_style`, ngspice(): the kit's nominal R and C). The gates read back the style Magic
reports and fail on any other: asked for a style it does not know, Magic keeps its current one (drc(fast)).
`tests/test_drc_groups.py` runs the issue's case c-offgrid (README copied to `tests/fixtures/c-offgrid/`; the
layout is derived from gm_stage by that README's recipe, as GDS files are not committed). It also runs, for each
named group and style, a damaged layout that only it catches:
- feol: two poly bars 5 nm closer than poly.2;
- beol: two met1 bars 5 nm closer than m1.2;
- offgrid: a met1 square 1 nm off the 5 nm grid, on each side;
- drc(full): a lone n-well without a tap (nwell.4), which Magic's default drc(fast) passes;
- ngspice(): the PEX figures lie between those of the kit's ngspice(lrlc) and ngspice(hrhc) variants.
At the limit (spacing exactly the rule, a square on the grid) every group passes.

What this does not hold: Magic's DRC does not check the manufacturing grid (the c-offgrid square passes it), so
the grid is held by the KLayout gate alone. The deck's other switches (seal, floating_met) are not run: the spec
names neither.

`make fuzz N=100` draws N random valid parameter sets of every layout primitive (fixed seed) and signs each off:
KLayout and Magic DRC, NPC, vias, latch-up, LVS and, for guard rings, the ring check; it writes
`views/fuzz/fuzz.md` and keeps the first failing set of each kind in `tests/cases/fuzz/`. `make test` runs the
first 20 sets of each.

## Layout of the repository

| path | what |
|---|---|
| `heliq/__main__.py` | the command line (`python -m heliq --help`): the laid-out cells (`CELLS`, the same as the Makefile's), the layout steps on them, the flows |
| `heliq/claims.py` | what README.md and the help text may say, held against the command line: no layout claimed for a block that `make` does not lay out, every command and path written exists (`tests/test_claims.py`) |
| `heliq/geom.py`, `heliq/cell.py` | rectangles and labels on named layers; the `Cell` (pins, netlist, layout from one call, its LEF text) and the netlist-level `Circuit` |
| `heliq/spec.py`, `heliq/checklist.py` | the limits read from `spec/limits.toml`; the brief's checklist held against UNMET.md |
| `heliq/tech.py` | layers with GDS numbers, the design-rule table (with SKY130 rule IDs), model names, the kit's files that the flows read (`KIT_FILES`, read through `kit_file`) |
| `heliq/kit.py` | the kit and tool check that `make`, `make test` and the test session run first |
| `heliq/primitives/` | own device drawers: finger rows with tap columns (`row`), MOSFET (one drawer, two polarities), interdigitated pair with dummies (`pair`), guard rings (`ring`), tap rows, MIM, via stacks; the poly resistors (`res`: res_high_po and res_xhigh_po, netlist views only, no drawer yet) |
| `heliq/cells/` | cells, one frozen parameter object each. `gm_stage` and the fuzzed primitives' cells (`mos_cell`, `pair_cell`, `guarded`) return one `Cell` with pins, netlist and layout from the same call. The biquad's blocks are netlist-level `Circuit`s with no layout: `bias`, `rm_stage`, `gm35`, the Q-enhancement amplifiers (`qamp_dpt`, the chosen design; `qamp` the Milestone 2 reference; `qamp_lcs`, `qamp_cs` the other designs of issue 14, side by side in `attempts`) and `biquad` |
| `heliq/signoff/` | runners: KLayout DRC, Magic DRC, NPC check, via redundancy, latch-up distance, ring continuity, extraction + LVS, RC extraction + re-simulation, the LEF read back against the GDS |
| `heliq/fuzz/` | random valid parameter sets per primitive (`gen`), their sign-off on arrays with every marker charged to its set (`array`, `run`), the report and the regression cases |
| `heliq/runs.py` | one run folder per tool run, each run failed unless it finished (exit status 0 and, where the run writes one, its done file), the ngspice set-up (kit spinit, one thread), measure and raw-file readers |
| `heliq/sizing/` | the paper's equations (`paper`), Chebyshev sections (`chebyshev`), ngspice op points and the paper's node sums (`oppoint`), gm/Id tables and lookup (`devices`) |
| `heliq/benches/` | bench runners (`biquad`: op, AC, step, the driver model of the interface; `fit`: rational and step fits; `dr`: noise over exactly the band, 1 % THD with the project's DFT; `noise_check`: the noise density composed from devices simulated alone; `chain`: two stages in series; `powerup`: the bias lines powered up from 0 V; `startup`: start-up after power-up; `drift`: the lines' time constants and drift under signal; `resnoise`: the res_xhigh_po bodies' thermal noise), the tuning search (`tuning`), Q by the two Q controls (`qtuning`) and its gates (`qgates`), the flows (`biquad_flow`, `qflow`, `attempts`, `drflow`, `iflow`, `suflow`), and CI's short form of every bench (`recheck`, its verdict `recheck_gates`) |
| `heliq/views/` | writers of the human-read views (markdown tables, plots) |
| `flow/` | the tool scripts: Magic Tcl, KLayout DRC deck and picture script, the own checks; the Magic and netgen drivers that read the kit's magicrc and setup as one script and write a done file last |
| `benches/` | ngspice benches (control scripts) |
| `spec/limits.toml` | every limit of the project |
| `spec/README.md` | the customer's table (held once in `spec/brief.toml`), each limit beside it (none eased), the conditions and the interface, which `limits.toml` follows |
| `spec/checklist.toml` | every deliverable, row, view and planted fault of the customer's brief with the artefact or test that proves it built (`heliq/checklist.py`) |
| `views/<cell>/` | committed views of each laid-out cell (CELLS: `gm_stage`): SPICE netlist, LEF, sign-off report (`make report`) |
| `views/fuzz/` | the fuzz report: sets tried, clean, areas, latch-up distance on the largest set, first failure (`make fuzz`) |
| `views/devices/` | gm/Id tables of nfet_01v8 / pfet_01v8 at every corner (`make devices`), and what they hold |
| `views/biquad/` | the biquad's netlist, `operating_points.json`, `tuning.md`, `headroom.md`, `tuning.json`, `plots/` (`make biquad`); `q_tuning.md` / `.json`: Q by VCQN / VCQP at every corner, monotonicity, amplifier margins, the halves, stability, DR at Q 0.7 and 3 (`make qtuning`); `dr_attempts.md` / `.json`: the amplifier designs of issue 14 (`make attempts`); `dr.md` / `.json`: DR at VCQ = 0 (the 50 MHz setting) at four corners (`make dr`); `interface.md` / `.json`: the two-stage chain and the power-up transients (`make interface`); `startup.md` / `.json`: start-up within 100 us of power-up at every corner and ramp, drift under signal, the bias-filter designs (`make startup`) |
| `tests/` | the tests; `tests/cases/` the project's own inputs (planted faults, crafted results), `tests/fixtures/` outside files (the issues' cases `c-*`, copied) |
| `UNMET.md` | the one list of what is not met: figures short of their limit, items of the brief not built, stretch rows (CI prints it) |

Generated output (GDS, extraction, waveforms, logs, layout pictures) goes to `build/` and is never committed; the
biquad's plots in `views/biquad/plots/` are committed views.
