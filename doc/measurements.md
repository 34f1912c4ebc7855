# Tests of the measurement code

The unit tests in `tests/test_measure.py` and `tests/test_spice.py` check `reimon.measure` and `reimon.spice.read_wrdata` on waveforms whose answers are known in closed form. Every waveform is built in the test itself, apart from one short wrdata file in `tests/cases`, and no test runs ngspice. The suite runs in about one second with `make test`.

## Coverage

| Function | Known answer used |
|---|---|
| crossings | sine at 437 MHz, 30 % duty square at 50 MHz, a level at a quarter of the swing, ringing edges with and without hysteresis |
| edges | start and stop window, the minimum edge count |
| frequency | sine, square, a phase-continuous step from 300 MHz to 500 MHz, ringing with hysteresis |
| periods | alternating 2 ns and 3 ns periods, in order |
| phase_errors | feedback 300 ps late and 250 ps early, a different error on each edge, a window, a missing feedback edge |
| worst_abs | the largest magnitude placed first, in the middle and last, positive and negative |
| average_power | constant, ramped and rippled supply current, a window between samples, an absorbing source |
| read_wrdata | a file in ngspice's `wr_singlescale` and `wr_vecnames` layout, a repeated time point, and damaged copies of the file |

The expected times are exact to 0.01 ps on piecewise-linear edges and 0.1 ps on sines, so a swapped edge, a factor of 2 or a flipped sign fails a test. A flat signal, a signal that never reaches the level and one with too few edges must raise `NoOscillation`. Short, misshapen, unsorted, nan-holding or non-numeric inputs must raise `MeasurementError` and nothing more specific. A missing, short, wrong-column or unparsed wrdata file must raise `SimulationError`.

## Behaviour a bench must allow for

Without hysteresis the bounce on a falling edge counts as a rising crossing, so a ringing output doubles its apparent frequency. Benches that measure a ringing node should pass a hysteresis larger than the ringing amplitude.

`phase_errors` pairs each reference edge with the nearest feedback edge, so a feedback clock late by more than half a reference period is reported as early. A missing feedback edge is refused because its neighbours lie a whole period away.

`read_wrdata` checks the number of columns against the signals asked for, but not the column names. Where a time point repeats it keeps the later sample, and a file whose time runs backwards is refused.

## What was run

The suite was run against the current `reimon` and against the version before these fixes, where exactly the three tests of the faults above failed. Each of nineteen deliberate single-line changes to `measure.py` and `spice.py` (swapped edge direction, doubled frequency, inverted phase or power sign, dropped hysteresis, dropped nan and column checks, among others) made at least one test fail.
