# Reimon

Reimon is a per-tile integer-N clock generator for a many-core accelerator on IHP SG13G2 1.2 V CMOS (sg13_lv devices, rppd resistors, cap_cmim capacitors). From a 50 MHz reference it gives 300 to 600 MHz in 50 MHz steps, with divide ratios 6 to 12. The oscillator is a three-stage inverter ring whose supply comes from its own regulator, and the regulator takes the loop filter voltage as its reference, so it serves both as the voltage-to-frequency converter and as the ring's shield against supply noise. Band and pump-trim codes are calibrated per ratio and stored, so a ratio change presets the loop close to its final state and relocks in microseconds, and a monitor counts the output clock at any time.

```
 ref ──►┌─────┐ up/dn ┌────────────┐ vctrl ┌────────────┐  vreg  ┌───────────────────┐
        │ pfd ├──────►│ chargepump ├──┬───►│ regulator  ├───────►│ vco_core          │
  fb ──►└─────┘       │ 4-bit trim │  │    │ error amp  │◄─ gate─┤ pass PMOS, ring,  │
   ▲                  └────────────┘  │    └────────────┘        │ 3-bit band bank   │
   │                     ▲ ibias      │  ┌────────────┐          └─────────┬─────────┘
   │                  ┌──┴──┐         └──┤ loopfilter │◄─ tap string,      │ ring0..2
   │                  │bias │            │ R, C1, C2  │   preset, compare  ▼
   │                  └─────┘            └────────────┘            ┌────────────┐
   │   ┌──────────┐                                                │  outbuf    ├──► clk_out
   └───┤ divider  │◄───────────────────────────────────────────────┤ full swing │
       │ TSPC /N  │                     ┌───────────┐  clk_mon     └────────────┘
       └──────────┘                     │ prescaler ├──► mon_clk (monitor counter)
                                        │ TSPC /8   │
                                        └───────────┘
```

## Results

The datasheet (`doc/datasheet.md`) gives every row with its limit, corner, source and run, the pins, modes, registers, area and power, and the plots: the tuning curves of every band at three corners, the lock transient, the phase noise by source and the drawn core. It is generated from a sign-off run by `make datasheet`.

![Tuning curves](doc/plots/tuning.png)

Every row of the specification, then the project's own block rows, as the sign-off run of CI (`make check`, that is `signoff run signoff/vco_core.toml` and `signoff run signoff/reimon.toml`, in a fresh clone with an empty HOME) printed them for revision 60381cc ("Loop bench: the settling run closed by the co-simulated logic by request only"). Its verdicts were SIGNOFF PASS for vco_core and SIGNOFF OPEN for reimon (spec 45 of 51 with every miss on the pending list, the power goal met, planted faults 7 of 7 caught). Every row outside the loop bench gave the figure of CI's runs of 6fa1c12 and 778fa84. The loop's settling run is closed by the bench's sources in that run; the run closed by the co-simulated logic is made by request (`make loop-logic`), and its figures below are those of CI's run of 778fa84. "Schematic" means the SPICE netlists of `analog/` with their wire-load estimates. vco_core is drawn, and every bench that includes it simulates its extraction with the fingers merged (Oscillator, section Extracted core in the macro), so "schematic and extracted core" marks the rows of such benches. The core's own row core_top runs on Magic's netlist in `signoff/vco_core.toml`. "Model" means the sampled loop model built from block runs at the same corner, on the extracted core. Rows marked pending stand on `signoff/pending` with their reasons. The taps of the loop filter hang from the bias block's reference vref, which follows the process (0.78 V at fast, 0.91 V at slow), so each corner's taps are its own (Block interfaces, section Control window).

| Row | Limit | Typical | Slow | Fast | Source, bench |
|---|---|---|---|---|---|
| range_low: band 0 at T0, −40 C / 125 C | at most 300 MHz | 68.9 / 108.3 | 41.3 / 79.2 | 92.8 / 159.0 | schematic and extracted core, ring |
| range_high: band 7 at T31, −40 C / 125 C | at least 600 MHz | 1041 / 925 | 974 / 828 | 1105 / 1031 | schematic and extracted core, ring |
| band_overlap, −40 C / 125 C | at least 5 % | 280 / 119 | 304 / 137 | 249 / 99 | schematic and extracted core, ring |
| lock_window_targets: targets with no band in T12 to T20, −40 C / 125 C | 0 | 0 / 0 | 0 / 0 | 0 / 0 | schematic and extracted core, ring |
| period_jitter, 30 mV at 10 MHz on vdd, worst of 300 and 600 MHz | at most 20 ps pp | 11.8 | 14.2; fails at slow transistors, 1.14 V, −40 C, which the ripple bench does not run (pending, period_jitter_crossings) | 10.4 | schematic and extracted core, ripple: oscillator chain without the charge pump; the pump's coupling of the supply ripple onto vctrl is not included |
| ring's own period jitter under the same ripple |  | 10.8 | 14.0 | 9.8 | schematic and extracted core, ripple |
| relock, worst of 42 ratio changes | at most 3 us | 2.48 | 2.86 | 1.90 | model |
| relock_drift, calibrated at one end, relocked at the other | at most 3 us | 3.08 (pending) | 3.92 (pending) | 2.30 | model |
| relock_supply, calibrated at one supply end, relocked at the other | at most 3 us | 2.92 | 3.48 (pending) | 2.24 | model |
| bandwidth_min, bandwidth_max | 1.2 to 3 MHz | 1.65 to 1.83 | 1.99 to 2.34 | 1.33 to 1.51 | model |
| peaking | at most 2 dB | 1.22 | 0.92 | 1.71 | model |
| jitter_rms, 10 kHz to 25 MHz at 600 MHz | at most 12 ps rms | 8.50 |  |  | model, with .noise and the ring's impulse sensitivity |
| spur at 600 MHz, mismatch samples | at most −35 dBc |  | −75.3, worst of 8 |  | schematic and extracted core, pfdcp |
| monitor_count at 300 and 600 MHz | within 1 count | 0 | 0 | 0 | schematic and extracted core with the synthesised counter, monitor |
| lock_typical, lock: phase error over the last 20 cycles | at most 100 ps | 5.7 | 14.1 | 6.4 | schematic, loop settling run closed by the bench's sources |
| the same error, and the logic's lock after the release of rst, in the settling run closed by the co-simulated logic (CI's run of 778fa84; by request since 60381cc) | | 6.0 ps, 2.33 us | 10.4 ps, 1.81 us | 3.4 ps, 1.57 us | schematic with the synthesised logic, `make loop-logic` |
| lock_count: cycles of ten more than 1 % off | 0 | 0 | 0 | 0 | schematic and extracted core, loop transistor run |
| lock_correction: judged cycles of the wrong sign | 0 | 0 | 0 | 0 | schematic and extracted core, loop transistor run |
| model_agreement: model against the settling run | within 20 % | 5.0 | 7.8 | 4.8 | model and schematic, loop |
| model_peak: largest phase error after a one-tap frequency step, model against the run | within 20 % | 2.5 | 1.8 | 10.2 | model and schematic, loop |
| model_step_shape: the same response's largest difference, of its peak | within 20 % | 3.2 | 3.4 | 14.0 | model and schematic, loop |
| loop_start_frequency: mean of ten feedback periods against N·fref | at most 0.2 % | 0.228 (pending) | 0.236 (pending) | 0.199 | schematic and extracted core, loop transistor run |
| loop_start_fit: the same against the fitted oscillator at each cycle's vreg | at most 0.2 % | 0.033 | 0.053 | 0.050 | schematic and extracted core, loop transistor run |
| power at 600 MHz, analog macro | at most 14 mW | 4.96 | 4.34 | 4.62 | schematic and extracted core, loop transistor run |
| logic bench, calibration failure, reset unknowns, monitor ratios, monitor flag | 0, 0, 0, 0, 2 windows | 0, 0, 0, 0, 2 |  |  | Icarus, logic |
| setup_slack, hold_slack: worst of the slow and fast libraries, 5 % derate, after routing | at least 0 ns | 4.05, 0.100 |  |  | routed logic, flow |
| route_violations: routing DRC and antenna | 0 | 0 |  |  | routed logic, flow |
| logic_power at 50 MHz and 75 MHz, worse of calibrating and running | at most 1 mW | 0.840 (0.606 running) |  |  | routed logic with gate-level activity, flow |
| total_power_mw (goal): power and logic_power | at most 14 mW | 5.80 |  |  | loop transistor run and flow |
| model_calibration: ratios that the logic's calibration fails | 0 | 0 | 0 | 0 | model |
| trim_spare: asked pump current inside the codes' span | at least 10 % | 46.8 | 7.7 (pending) | 12.5 | model |
| pump_step, pump_match, pump_leak | 8 %, 3 %, 1 nA | 7.65, 0.55, 0.003 | 7.61, 0.58, 0.119 | 7.68, 0.54, 0.009 | schematic, pump |
| vref and its change over 1.14 to 1.26 V |  | 0.850 V, 0.18 % | 0.910 V, 0.22 % | 0.782 V, 0.21 % | schematic, pump |
| preset_settle | at most 5 mV | 1.40 | 3.33 | 0.90 | schematic, preset |
| divider_count, pfd_reset | 0, 400 ps | 0, 207 | 0, 290 | 0, 148 | schematic, divider |
| pfd_start | 1 | 1 | 1 | 1 | schematic, pfdstart |
| regulator ratio, input, phase, bandwidth, worst of −40 and 125 C | 2 %, 0 V, 55 deg, 30 MHz | 0.97, 0.094, 64.9, 76.8 | 1.73, 0.099, 72.5, 39.3 | 1.56, 0.087, 57.5, 126.2 | schematic and extracted core, regulator |
| regulator rejection, noise, worst of −40 and 125 C | 35 dB, 5 nV/rtHz | 32.2, 5.34 (pending) | 25.3, 6.38 (pending) | 35.3, 4.94 | schematic and extracted core, regulator |
| lock_window_short, lock_window_wide | 0.5 ns, 1.0 ns | 0.718, 0.718 | 0.994, 0.897 | 0.566, 0.472 | schematic, lockwindow |
| core_top: top band with vreg at 1.0 V, −40 C / 125 C | at least 600 MHz | 1272 / 1053 | 1023 / 859 | 1575 / 1279 | extracted, core |
| vco_core area, extracted wiring capacitance | | 226,637 um², 1,302 fF | | | extracted, drc, lvs and pex |

The loop rows come from the loop bench's runs (`doc/loop.md`, which holds their figures at each corner). The two settling runs, closed by the bench's sources standing for the logic, keep the detector, pump, filter, bias, regulator, pass device and decoupling as transistors around an oscillator and divider fitted at the same corner, one from a 2 ns phase step and one from a preset one tap off the lock tap. The transistor run starts the whole macro in lock 500 ps off and runs ten reference cycles. The relock rows are counted from the ratio write, with the sequencer's 22 cycles to loop closure, the preset's residual and the divider's restart phase, and the drift and supply rows with every stored tap where the logic's tap tracking leaves it (Loop model, section Relock). The crossings of the corners are recorded in the block documents and in `doc/corners.md`.

The macro's benches simulate the drawn core's extraction. Against the same core's schematic without wire loads, the ring bench at the typical corner (revision 5a20a76, `signoff sim signoff/reimon.toml ring --corner typical`, with and without `--schematic`) counts every band as below. The full table, with the schematic of the former wire-load estimates beside it, is in the oscillator document (section Extracted core in the macro).

| Band | Extracted at T12 / T20, −40 C (MHz) | Extracted over schematic at T12 and T20, −40 C / 125 C | Gain, extracted over schematic, −40 C / 125 C |
|---|---|---|---|
| 0 | 191.0 / 289.0 | 0.979, 0.981 / 0.981, 0.981 | 0.984 / 0.984 |
| 1 | 211.1 / 319.7 | 0.974, 0.976 / 0.977, 0.977 | 0.980 / 0.980 |
| 2 | 236.2 / 357.5 | 0.970, 0.971 / 0.971, 0.973 | 0.974 / 0.977 |
| 3 | 268.1 / 405.5 | 0.963, 0.965 / 0.966, 0.966 | 0.970 / 0.969 |
| 4 | 308.8 / 466.1 | 0.952, 0.955 / 0.955, 0.958 | 0.961 / 0.968 |
| 5 | 365.7 / 551.3 | 0.940, 0.944 / 0.943, 0.946 | 0.950 / 0.955 |
| 6 | 447.5 / 671.8 | 0.924, 0.928 / 0.927, 0.931 | 0.936 / 0.941 |
| 7 | 575.4 / 858.0 | 0.896, 0.903 / 0.902, 0.907 | 0.919 / 0.923 |

## Quick start

On a machine with the tools listed under Running it, two commands set up and run everything from a fresh clone:

```
make loop     # Python environment, the core's extraction, then the two-run lock at the typical corner
make check    # the unit tests and the whole sign-off of vco_core and of the macro, as .ci/run calls it
```

Both go through `signoff`, the project's sign-off command, whose last line is its verdict. Only SIGNOFF PASS is signed off.

## Running it

The project needs the tools of the `chip` machine image on PATH: ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Icarus Verilog, Yosys with read_slang, GNU make, Python 3 with venv, and `signoff`, the project's sign-off command. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on `signoff/pending`. The Python packages (numpy, scipy, control, cocotb, pytest) are installed by the Makefile into `build/venv`.

| Command | What it does |
|---|---|
| `make loop` | sets up the Python environment, builds the core's merged extraction and runs the loop bench at the typical corner: calibration, the settling run and ten cycles of the whole transistor deck started in lock, printing their figures and one line for each row (below) |
| `make check` | the unit tests, the core's GDS and merged extraction, then `signoff run signoff/vco_core.toml` and `signoff run signoff/reimon.toml` whole; fails unless each verdict is SIGNOFF PASS or SIGNOFF OPEN (this is what `.ci/run` calls, which prints the run's total CPU time, user and system of itself and every process it waited for, as its last line, a failed run's too; in fresh clones with an empty HOME on 8 cores, 53 minutes and 272 minutes of CPU for revision e431c90 before the logic's flow, 99.7 minutes and 366 minutes of CPU for e600c5c with the flow while a second whole run shared the machine, 83.9 minutes and 361 minutes of CPU for 6fa1c12 with the logic in the loop, nearly alone on the machine, and 94.2 minutes and 589 minutes of CPU for 60381cc alone on a slower machine of 8 Xeon cores at 2.0 GHz, on which 778fa84 had taken 216 minutes; measurement document, sections CI on a shared machine and CI on the 2.0 GHz machine) |
| `make flow` | takes the logic through the kit's stock OpenROAD flow (`flow/run.sh`, platform ihp-sg13g2, slow and fast corners) in `build/flow`, up to the routed design and its parasitics; `signoff sim signoff/reimon.toml flow --corner typical` runs it and prints slack, violations, power and cells (Logic, section OpenROAD flow) |
| `make datasheet RUN=TREE` | writes `doc/datasheet.md` from the sign-off outputs that `signoff run` left in TREE/build/signoff (both configurations), the pending list and configuration of TREE, `doc/recorded_runs.toml` and this tree's documents; the commit is read from git in TREE, or given as COMMIT, and any missing file or unread line stops it |
| `make gds` | writes the drawn vco_core to `build/gds/vco_core.gds` from `layout/vco_core.py` |
| `make extracted` | extracts the drawn vco_core with `signoff extract` and merges its fingers into `build/extracted/vco_core_merged.spice`, the netlist that the macro's benches simulate |

`make loop` on a fresh clone with an empty HOME (revision e600c5c) took 60 minutes of wall time and 32 minutes of CPU on 8 cores shared with two whole CI runs. Run alone in the review of the third landing, it took 19.8 minutes. Its last lines are one line for each row of the loop bench, then "Not a sign-off". Like every `signoff sim`, it exits with status 1 when any row misses, and make then reports `Error 1`. Today that is loop_start_frequency (0.227 % against 0.2 % on e37163e), which stands on `signoff/pending` because its figure holds the transistor run's own pull-in of its deliberate 500 ps start. A locked loop shows lock_typical and lock (5.7 ps against 100 ps in CI's run of 60381cc), lock_count and lock_correction (0 cycles) and loop_start_fit as met. A broken loop shows one of these as missed, or a line "runs failed" in place of the bench's figures.

Other targets run one bench at one corner (`make ring CORNER=slow`, also `pump`, `preset`, `divider`, `pfdstart`, `regulator`, `lockwindow`, `ripple`, `pfdcp`, `monitor`, `model` and `loop`), the logic bench (`make logic`), the logic's generic synthesis with a latch check (`make synth`), its timing on the kit's slow cells against `logic/reimon_logic.sdc` with a 5 % derate and no wires (`make timing`, which needs OpenSTA's `sta` and is not part of `make check`), the loop bench with its settling run also closed by the co-simulated logic (`make loop-logic`, about an hour of CPU more, never part of `signoff run`), the whole transistor loop from the preset (`make whole-loop`, near an hour of CPU, never part of `signoff run`), one band of the self-test on transistors at both control limits (`make self-test`, never part of `signoff run`), one ratio change with a band change on the whole transistor loop beside the model's relock for it (`make ratio-change`, about an hour of CPU, never part of `signoff run`) and the loop on behavioural cells (`make loop-behavioural`). The crossings of the corners (slow and cold, fast and hot at low supply, passives against transistors) run one bench at a time with `signoff sim benches/crossings.toml BENCH --corner NAME`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one leaf cell a file, and `pll.sp`, the analog macro that the benches include |
| `logic/` | the synthesisable SystemVerilog: sequencer and calibrations, lock detection, the monitor counter and the register block |
| `model/` | the sampled loop model, its block measurements, the calibration that mirrors the logic, the jitter estimate, and the logic bench's plant |
| `benches/` | plain ngspice decks (`ring`, `pump`, `preset`, `regulator`, `lockwindow`) and command benches (`divider`, `pfdstart`, `loop`, `ripple`, `pfdcp`, `monitor`, `logic`, `flow`), with the bench sources, the loop bench's variants of the macro, and the behavioural cells with their loop deck |
| `flow/` | the logic's configuration for the kit's OpenROAD flow, its run script, the step after the clock tree, the routing tracks, and the report and power scripts of the flow bench |
| `reimon/` | the deck runner, the waveform measurements, tone and spread measurements and the count-to-frequency script |
| `layout/` | the layout script of vco_core, its plan-view script and the finger merge of its extracted netlist |
| `signoff/` | the configurations `reimon.toml` and `vco_core.toml`, the locked limits and the pending list |
| `tests/` | unit tests, the planted faults (`tests/faults`) and the test cases |
| `doc/` | block documents, the generated datasheet with its generator and the list of runs made on request, the design review, the design failures and the plots with their scripts |
