# Loop bench

The loop bench (`benches/loop.py`, bench `loop`) runs the whole analog macro (`analog/pll.sp`) on transistors at N = 12 and 600 MHz. Every leaf cell is listed in its `cell` key, so signoff hands it the corner's models and netlists. It works in three runs, each started unpowered with the supply and the logic levels rising together over 50 ns.

1. The tuning run drives vctrl of the oscillator chain (bias, regulator, vco_core and outbuf, loaded by the divider and the prescaler) from a source through 9 kOhm, and counts every band at taps T8 and T23. The band that reaches 600 MHz with its interpolated tap nearest the middle of the string is taken, and the tap is rounded.
2. The trim run measures the UP current of every pump code at the preset tap's voltage and takes the code nearest the first-cut target Icp = (2π·0.55 MHz)²·N·C1/Kvco, with Kvco the band's measured gain there.
3. The loop run holds the preset with those codes for 450 ns, with the PFD's `rst` high and the divider in restart. Preset and restart are then released 2 ns after a reference edge, so the first feedback edge arrives about 2 ns late, and `rst` is released 3 ns later. The run goes on for 2.4 us after the release.

The phase error is the feedback edge time less the reference edge time at the PFD inputs, at vdd/2. The bench prints the largest magnitude over the last 20 reference cycles (`phase_error_ps`), the first error (`phase_error_initial_ps`), the settling time to under 100 ps for good (`settle_us`), the supply power over the last 20 cycles with the prescaler running and 100 fF on clk_out (`power_mw`), vdd − vreg (`headroom_v`) and vctrl at lock, and the chosen band, tap, pump code, gain and pump current.

## CPU time

0.5 us of the whole deck at typical (0.3 us of preset and 0.2 us of closed loop) took 652 s of CPU with a 25 ps largest step (`make cputime`, bench `cputime`, on the deck version that started with `uic`), and 623 s with the KLU solver. The loop run therefore uses a 40 ps step, 42 steps a cycle at 600 MHz, short of the 50 steps a cycle that suit frequency work, because 50 would add a fifth to a run of nearly an hour, and the bench's `minutes` is 95. The first full run at typical, with a 60-minute limit, was stopped by that limit while the loop run was still going, after about 50 minutes of CPU, so the whole loop takes over an hour of CPU a corner. The specification puts the two-run method in place of any corner past 30 minutes, and that method is not built yet. Inside `signoff run` the bench therefore exits at every corner with that reason, and the rows lock_typical, lock and power stand on the pending list. `make loop` sets REIMON_WHOLE_LOOP=1 and runs the whole loop at typical, with a 95-minute limit.

The tuning and trim runs of that first run picked band 7, tap 15 and pump code 0 (4.68 uA, where 3.84 uA was wanted), with a gain of 2.61 GHz/V between T8 and T23. Band 7 counted 334 MHz at T8 (vreg 0.603 V) and 941 MHz at T23 (vreg 0.856 V).
