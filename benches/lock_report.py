"""Lock figures of the behavioural loop deck's waveforms."""

import sys

from benches.loop import lock_figures
from reimon import measure, spice

# closing time of benches/loop_behavioural.sp (tclose + lag)
RELEASE = 402e-9

try:
    wave = spice.read_wrdata(sys.argv[1], ["v(ref)", "v(fb)", "v(xpll.vctrl)", "i(vdd)"])
    figures, _ = lock_figures(wave["time"], wave["v(ref)"], wave["v(fb)"], 0.6, RELEASE)
except (IndexError, measure.MeasurementError, spice.SimulationError) as error:
    print(f"lock_report: {error}", file=sys.stderr)
    sys.exit(1)
for name, value in figures.items():
    print(f"{name} = {value:.6g}")
