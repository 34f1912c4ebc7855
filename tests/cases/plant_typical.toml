# Typical block data for the logic bench's plant, typed in from the block
# documents and the loop budget. Voltages in V, times in s, currents in A.

vdd = 1.2
ref_hz = 50e6

[taps]
# The string hangs from vref (0.850 V at typical), so the taps do not follow vdd. Tk lies at
# t0 + k * step up to T(knee), and the taps above the knee are upper_step apart.
t0 = 0.4632
step = 0.010865
knee = 22
upper_step = 0.003884
count = 32

[filter]
r = 4.5e3
c1 = 140e-12
c2 = 2.8e-12
# preset buffer into both nodes, settles within 5 mV in 300 ns
preset_tau = 50e-9

[pump]
code8 = 8.115e-6
# current ratio of trim bits 0 to 3 (finger counts 14/13, 15/13, 4/3, 16/9)
bit_ratios = [1.0769, 1.1538, 1.3333, 1.7778]

[ring]
vreg_ratio = 1.25
# frequency of band 0 at the middle of the string; each band is band_step faster
band0_mid_hz = 282e6
band_step = 1.15
# relative gain d(ln f)/d(vctrl) per volt, given at vreg points (T0, mid string, T31)
gain_vreg = [0.5790, 0.7895, 0.9215]
gain_per_volt = [4.5, 4.41, 3.45]

[detector]
# lock-window cell threshold on the longer of the up and down pulses
wide_s = 1e-9
