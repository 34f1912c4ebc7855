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

Every row of the specification, with the project's own block rows below them. "Schematic" means the SPICE netlists of `analog/` with their wire-load estimates. No layout is drawn yet, so no figure is extracted. Rows marked pending stand on `signoff/pending` with the same reason.

| Row | Limit | Value | Corner | Source | Run |
|---|---|---|---|---|---|
| range_low: lowest band at the low control limit | at most 300 MHz | 152, 67 (fast), 31 (slow, 125 C), 75 (typical, 125 C) MHz; no figure at typical and slow at −40 C, where the ring is too slow to count at T0 (pending) | every corner, −40 and 125 C | schematic | ring bench |
| range_high: top band at the high control limit | at least 600 MHz | 2077, 1627 (fast), 958 (slow, 125 C), 1271 (typical, 125 C) MHz; no figure at typical and slow at −40 C (pending) | every corner, −40 and 125 C | schematic | ring bench |
| band_overlap: smallest overlap of adjacent bands | at least 5 % | 307 % or more where measured, because every band spans most of the range; no figure at typical and slow at −40 C (pending) | every corner, −40 and 125 C | schematic | ring bench |
| period_jitter with 30 mV at 10 MHz on vdd | at most 20 ps pp | pending: the ripple bench is not built yet | every corner | | |
| relock after any ratio change | at most 3 us | pending: the loop model is not built yet | every corner | model | |
| relock_drift across −40 to 125 C | at most 3 us | pending: the loop model is not built yet | every corner | model | |
| bandwidth_min, bandwidth_max | 1.2 to 3 MHz | pending: the loop model is not built yet | every corner | model | |
| peaking | at most 2 dB | pending: the loop model is not built yet | every corner | model | |
| jitter_rms, 10 kHz to 25 MHz at 600 MHz | at most 12 ps rms | pending: the model and the ring's impulse sensitivity run are not built yet | typical | model | |
| spur at 600 MHz, with mismatch | at most −35 dBc | pending: the detector-and-pump bench is not built yet | slow | schematic | |
| monitor_count at 300 and 600 MHz | within ±1 of 32N | pending: the monitor bench and counter are not built yet | every corner | schematic | |
| lock_typical: phase error, last 20 reference cycles | at most 100 ps | 41.6 ps | typical | schematic, settling run (fitted oscillator and dividers) | loop bench |
| lock: the same at every corner | at most 100 ps | 41.6, 20.0 (slow), 39.5 (fast) ps | every corner | schematic, settling run (fitted oscillator and dividers) | loop bench |
| lock_count: cycles of ten whose feedback period is more than 1 % off | 0 | 0, 0, 0 | typical, slow, fast | schematic, transistor run (whole macro started in lock) | loop bench |
| lock_correction: judged cycles whose net pump charge does not oppose the error | 0 | 0 of 10, 0 of 10, 0 of 10 | typical, slow, fast | schematic, transistor run | loop bench |
| model_agreement with the transistor loop | within 20 % | pending: the loop model is not built yet | every corner | model and schematic | |
| power at 600 MHz with the monitor running | at most 14 mW | 3.69 mW (analog macro; the logic is not built) | typical | schematic, transistor run | loop bench |
| logic bench, calibration failure, reset unknowns, monitor ratios, monitor flag | 0 failures, flag within 2 windows | pending: the logic is not built yet | | | |
| setup and hold slack, route violations, logic power | no negative slack, 0 violations, 1 mW | pending: the logic and its flow are not built yet | | | |
| total power (transistor blocks and routed logic) | at most 14 mW | pending: needs the routed logic's power | typical | | |
| Stretch: relock within 1.5 us, period jitter at most 10 ps pp | | pending with their rows | | | |
| pump_step: largest step between trim codes | at most 8 % | 7.62, 7.59, 7.63 % | typical, slow, fast | schematic | pump bench |
| pump_match: up against down over the window | at most 3 % | 0.81, 0.68, 0.73 % | typical, slow, fast | schematic | pump bench |
| preset_settle: both filter nodes 300 ns after the largest step | at most 5 mV | 1.48, 2.32, 1.18 mV | typical, slow, fast | schematic | preset bench |
| divider_count: miscounts at N = 6 to 12 and of the prescaler | 0 | 0, 0, 0 | typical, slow, fast | schematic | divider bench |
| pfd_reset: longest reset pulse | at most 400 ps | 210, 294, 150 ps | typical, slow, fast | schematic | divider bench |
| pfd_start: sign of the first comparison after loop closure | 1 | 1, 1, 1 | typical, slow, fast | schematic | pfdstart bench |
| loop_vreg_agreement: vreg/vctrl at lock, settling run against transistor run | at most 0.5 % | 0.005, 0.014, 0.002 % | typical, slow, fast | schematic | loop bench |

The lock rows come from the loop bench's two runs (`doc/loop.md`). The settling run keeps the detector, pump, filter, bias, regulator, pass device and decoupling as transistors around an oscillator and divider fitted at the same corner, and gives the phase error after settling. The transistor run starts the whole macro in lock 500 ps off and runs ten reference cycles, and gives the count, the sign of the correction and the power.

Every figure above was printed by one `signoff run signoff/reimon.toml` (through `make check`) on the committed netlists of this revision, in a fresh clone with an empty HOME. It ended SIGNOFF OPEN, with 12 of the 34 items of its spec check passed, after 57.5 minutes on 8 cores.


## Running it

The project needs the tools of the `chip` machine image on PATH: ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Icarus Verilog, Yosys with read_slang, GNU make, Python 3 with venv, and `signoff`, the project's sign-off command. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on `signoff/pending`. The Python packages (numpy, scipy, control, cocotb, pytest) are installed by the Makefile into `build/venv`.

| Command | What it does |
|---|---|
| `make loop` | sets up the Python environment and runs the loop bench at the typical corner: calibration, the settling run and ten cycles of the whole transistor deck started in lock, printing their figures (about half an hour of CPU) |
| `make check` | the unit tests, then `signoff run signoff/reimon.toml` whole; fails unless the verdict is SIGNOFF PASS or SIGNOFF OPEN (this is what `.ci/run` calls) |

Other targets run one bench at one corner (`make ring CORNER=slow`, also `pump`, `preset`, `divider`, `pfdstart`, `regulator`, `lockwindow`, `ripple`, `pfdcp`, `monitor`, `model` and `loop`), the logic bench (`make logic`), the logic's generic synthesis with a latch check (`make synth`), the whole transistor loop from the preset (`make whole-loop`, near an hour of CPU, never part of `signoff run`) and the loop on behavioural cells (`make loop-behavioural`). The crossings of the corners (slow and cold, fast and hot at low supply, passives against transistors) run one bench at a time with `signoff sim benches/crossings.toml BENCH --corner NAME`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one leaf cell a file, and `pll.sp`, the analog macro that the benches include |
| `logic/` | the synthesisable SystemVerilog: sequencer and calibrations, lock detection, the monitor counter and the register block |
| `model/` | the sampled loop model, its block measurements, the calibration that mirrors the logic, the jitter estimate, and the logic bench's plant |
| `benches/` | plain ngspice decks (`ring`, `pump`, `preset`, `regulator`, `lockwindow`) and command benches (`divider`, `pfdstart`, `loop`, `ripple`, `pfdcp`, `monitor`, `logic`), with the bench sources, the loop bench's variants of the macro, and the behavioural cells with their loop deck |
| `reimon/` | the deck runner, the waveform measurements, tone and spread measurements and the count-to-frequency script |
| `signoff/` | the configuration `reimon.toml`, the locked limits and the pending list |
| `tests/` | unit tests, the planted faults (`tests/faults`) and the test cases |
| `doc/` | block documents, the design review, the design failures and the plots |
