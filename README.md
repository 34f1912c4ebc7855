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

RESULTS_TABLE

## Running it

The project needs the tools of the `chip` machine image on PATH: ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, GNU make, Python 3 with venv, and `signoff`, the project's sign-off command. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on `signoff/pending`.

| Command | What it does |
|---|---|
| `make loop` | sets up the Python environment and runs the transistor loop at the typical corner, printing its figures |
| `make check` | the unit tests, then `signoff run signoff/reimon.toml` whole; fails unless the verdict is SIGNOFF PASS or SIGNOFF OPEN (this is what `.ci/run` calls) |

Other targets run one bench at one corner (`make ring CORNER=slow`, also `pump`, `preset`, `divider`), the loop on behavioural cells (`make loop-behavioural`) and the CPU time of 0.2 us of the whole loop deck (`make cputime`).

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one leaf cell a file, and `pll.sp`, the analog macro that the benches include |
| `benches/` | command benches run by `signoff` (`ring`, `pump`, `preset`, `divider`, `loop`), the bench sources, and the behavioural cells with their loop deck |
| `reimon/` | the deck runner and the waveform measurements that the benches use |
| `signoff/` | the configuration `reimon.toml`, the locked limits and the pending list |
| `tests/` | unit tests of the measurements, with their cases |
| `doc/` | block interfaces, the design review, design failures and the datasheet |
