# Loop filter

The loop filter cell holds the loop's R, C1 and C2, the 32-tap string that gives the preset voltages, a buffer that presets both filter nodes to the selected tap, and the comparator that tells the logic whether the C1 plate lies above the half-step point over that tap. Everything except R, C1 and C2 draws current only while tap_en is high.

| Port | Direction | Use |
|---|---|---|
| vctrl | inout | loop filter voltage, the regulator's reference and the pump output |
| vref | in | the bias block's reference, the top of the tap string |
| tap_sel0 to tap_sel4 | in | selected tap T0 to T31 |
| preset | in | high drives vctrl and the C1 plate from the selected tap |
| tap_en | in | high powers the string, the buffer's reference and the comparator |
| above | out | high when the C1 plate lies above the midpoint of the selected tap and the one above it, low while tap_en is low |

## Filter

R is a 4.5 kOhm rppd (2 um by 34.45 um) from vctrl to the C1 plate, the internal node `plate`. C1 is 50 cap_cmim units of 43.15 um by 43.15 um (2.80 pF each, 140 pF), and C2 is one more unit from vctrl to vss, so C2 stays C1/50 at every corner. The array takes about 0.095 mm². The values come from the loop budget, where C1 and the pump current were doubled and R halved from the first cut, which keeps the natural frequency and damping and lowers the resistor's noise. A change of C1 is made by changing the unit side on all 51 lines, and a change of R by the resistor's length (260 Ohm a square at typical, plus about 35 Ohm of heads).

The bottom plates of both capacitors are on vss, so their substrate capacitance is shorted. The top-plate routing is estimated at 120 fF on the plate and 30 fF on vctrl (`cw_plate`, `cw_vctrl`).

## Tap string and select

The string hangs from the bias block's vref (0.850 V at typical) and ends in an 8 um NMOS switch at vss gated by tap_en, so it carries current only while tap_en is high. It has no top switch, because its drop would move every tap with the corner. Between T0 and T22 it has 22 segments of 2.639 kOhm (rppd, 1 um by 10 um), and between T22 and T31 nine segments of 3.4 um, a third of a step each. A top resistor of 106.4 um and a bottom resistor of 437.39 um, which with the switch's 75 Ohm makes 112.5 kOhm, complete it, 4.12 uA in all. At nominal vref Tk lies at 0.4632 V + k·10.865 mV up to T22 (0.7022 V), and T31 at 0.7372 V, at every supply. The upper nine taps are closer because vref follows the process (see the pump document, Bias): at the slow process it sits about 8 % high, and equal steps put T31 at vreg 1.08 V, beyond what the regulator gives at 1.14 V, where the set ratio then failed by 6 to 8 % in the regulator bench. Every lock tap and every tap of the gain trim lies at or below T22, so the closer spacing above it serves only the limit count. A five-level tree of transmission gates (2 um devices) picks the tap, with tap_sel0 at the level next to the string, and its output node `tap` feeds both the buffer and the comparator.

The taps were read from operating points of a hand-run deck with the bias block driving vref and tap_en high (commit 69a792f, equal steps up to T31). At typical they lie within 0.1 mV of the nominal voltages, and elsewhere they follow vref. With the closer upper taps (commit 684f563) an operating point of the string alone from 0.850 V gave T0 0.4632 V, T20 0.6805 V, T22 0.7022 V and T31 0.7372 V.

| Tap | typical, 27 C | ss, 1.14 V, −40 C | ss, 1.14 V, 125 C | ff, 1.26 V, −40 C | ff, 1.26 V, 125 C |
|---|---|---|---|---|---|
| vref | 0.8500 V | 0.9190 V | 0.9097 V | 0.7819 V | 0.7963 V |
| T0 | 0.4632 V | 0.5009 V | 0.4972 V | 0.4252 V | 0.4346 V |
| T16 | 0.6371 V | 0.6888 V | 0.6826 V | 0.5856 V | 0.5973 V |
| T31 | 0.8000 V | 0.8650 V | 0.8562 V | 0.7360 V | 0.7496 V |

At typical the taps move 0.18 % from 1.14 to 1.26 V. vref falls by 10 to 16 mV when tap_en rises and recovers within 1 mV in 100 ns. The taps then need 124 to 363 ns to come within 0.5 mV (see the pump document, Bias), and 200 ns after tap_en they still lie up to 4.5 mV from their final value (ss, 125 C). A preset within 400 ns of tap_en therefore starts from a tap that is still moving.

## Preset buffer

The buffer is powered only while both preset and tap_en are high. It is a single-stage current-mirror amplifier whose output node `drive` is connected to the plate (NMOS 40 um, PMOS 6 um) and to vctrl (NMOS 60 um, PMOS 10 um) by transmission gates. C1 is the dominant pole, so the buffer needs no compensation capacitor. The preset must drive each node from at most 0.7 kOhm. A hand-run DC test on the vdd-divided string drew 2 uA from each node during a preset, at every fourth tap and at T31. It was not repeated on the string on vref, whose taps at the slow process lie up to 65 mV higher.

| Largest drive resistance (hand-run, DC) | typical | slow | slow_cold |
|---|---|---|---|
| vctrl | 0.45 kOhm (T28) | 0.63 kOhm (T28) | 1.20 kOhm (T20) |
| plate | 0.24 kOhm (T28) | 0.35 kOhm (T28) | 0.78 kOhm (T20) |

vctrl lies outside the buffer's loop, so its switch alone sets its resistance, and the NMOS was widened more than the PMOS to keep the leakage down. The plate lies inside the loop, so its figure is the switch divided by the loop gain. Near T31 at 1.14 V only the plate switch's PMOS conducts, and its width is set by the settling of the T0 to T31 preset at slow.

At the slow_cold crossing both nodes exceed 0.7 kOhm between about T16 and T24 (vctrl 1.04 kOhm at T16 and 0.92 kOhm at T24), where the gates have only 0.47 to 0.67 V of drive at 1.14 V and −40 C. Doubling the NMOS switches alone brought vctrl at T20 to 1.11 kOhm, and doubling the PMOS switches alone to 0.80 kOhm. Adding the conductances of those two runs, meeting the limit there would take twice the NMOS width and three times the PMOS width of the vctrl switch. The wider PMOS adds about 1.5 nA of leakage into the filter at 125 C, so the switches were left as they are. The preset still settles within 5 mV at slow_cold (see Results).

An NMOS pair (16 uA) serves the upper taps and a PMOS pair (4 uA, in its own well tied to its tail) serves the lower ones, because at the slow process and −40 C the NMOS tail runs out of headroom near T0. Both pairs work in weak inversion. Their currents meet in two PMOS mirrors with wide-swing cascodes, and the output mirrors are 40 times larger, so the buffer sources or sinks up to about 640 uA, which slews C1 and C2 at about 4.5 V/us. The input tails were kept at their first values, because doubling them instead kicked the tap node by 25 mV as the buffer woke, and the plate then followed the tap's slow recovery. The cascodes keep each output device at the drain voltage of its diode, which holds the systematic offset between +0.2 and −2.2 mV (largest at T31, hand-run DC on the first string at the corners and at two crossings).

The feedback input is not `drive` itself but `sense`, which a 4:1 rppd divider (164 kOhm and 41 kOhm) and a sense switch (NMOS 12 um, PMOS 0.5 um) make 0.8·plate + 0.2·drive. Most of the switch resistance therefore sits inside the loop, and the buffer overdrives `drive` while the plate lags. The 0.2 share of `drive` keeps the sense node defined while the sense switch is open. The sense switch must stay well under the 41 kOhm leg at mid-rail taps at slow and −40 C, or the buffer settles `sense` while the plate still lags. On vref the taps at the slow process lie about 8 % above nominal (T16 at 0.689 V at −40 C), where a 4 um NMOS left the plate 4.9 mV off after 300 ns, 8 um 3.0 mV and 12 um 2.0 mV (hand runs with the bias block driving vref).

While preset is low the output header and footer are off and stack with the output devices, the mirror gates rest at the PMOS reference level `pref`, and each input tail keeps a small current. Waking the buffer then hardly disturbs the tap. Two weak diodes pull the idle `drive` node to between 0.15 V (27 C) and 0.6 V (125 C), away from vdd, where the open PMOS switches would conduct.

The reference (about 5 uA through 177 kOhm of rppd) and the cascode bias run whenever tap_en is high, so the buffer only has to start its pairs and mirrors when preset rises. tap_en must be high at least 200 ns before preset rises. In hand-runs a 150 ns lead settled the T0 to T31 preset as fast as a 2 us lead.

## Tap comparator

The comparator tells the logic on which side of a half-step point the C1 plate lies, so that tap tracking can leave the stored tap nearest the plate (Architecture, Logic). A second tree of transmission gates (1 um devices) shares the select lines and picks the tap one above the selected one, onto `tap_next` (T31 for code 31). The reference side of the NMOS pair is split into two equal halves (20 um by 1 um each), one on `tap` and one on `tap_next`, against 40 um by 1 um on the plate, so the pair balances where the plate lies at the midpoint of T(s) and T(s+1), s being the tap_sel code. `above` is therefore high when the plate lies above T(s) plus half a step. The tail carries 10 uA from the reference, the PMOS mirror load is 8 um by 1 um, and a second gain stage (16 um by 1 um on 10 uA) and an inverter follow. A PMOS pull-up on the second stage holds `above` low while tap_en is low. The logic reads `above` once a monitor window, but the comparator and the second tree answer within 200 ns of a select change, as the testbench reads them.

The pair and its load are large because the random offset must stay well under the half step (5.4 mV at typical). Hand-run DC sweeps of vctrl with the bias block driving vref (the plate following vctrl with preset low) gave these trip points against the midpoint of the two taps.

| Case | Trip point against the midpoint |
|---|---|
| T1, T12, T16 and T20 at typical, slow and fast, each at its own temperature and at the other end | −0.42 to +0.07 mV |
| T22, where the step above is a third of a step | −0.44 to −0.38 mV (T22 at slow and −40 C lay beyond the sweep) |
| 16 mismatch samples at typical, T16 (MOS mismatch only) | mean −0.03 mV, standard deviation 1.15 mV, worst −1.93 mV |

The model takes the comparator's offset as at most 4 mV, three standard deviations of those samples plus the largest systematic offset. Mismatch of the string moves the taps and their midpoints together, so it does not add to the offset.

## Supply current and leakage

| Condition (hand-run, DC, vdd-divided string) | slow | typical | fast |
|---|---|---|---|
| tap_en high, preset low, T0 selected | 16.2 uA | 20.1 uA | 25.2 uA |
| tap_en low | 0.08 uA | under 0.01 uA | under 0.01 uA |

On vref the string's 4.12 uA comes from the bias block's pass device and no longer from the cell's own supply. The half-step comparator draws about 22 uA more than the first comparator while tap_en is high (37.6 against 15.7 uA from the cell's supply at typical with T16 selected and preset low, hand-run DC with the bias block driving vref), its 10 uA tail and 10 uA second stage. While preset is high the buffer adds about 550 uA at typical. The current into the filter (vctrl and plate together) with preset low was taken from a source holding vctrl, at the slow corner and 125 C.

| Filter voltage | tap_en high | tap_en low |
|---|---|---|
| 0.40 V | 1.15 nA | 1.15 nA |
| 0.50 V (T0 at slow) | 1.00 nA | 1.00 nA |
| 0.70 V | 0.68 nA | 0.68 nA |
| 0.85 V (T31 at slow) | 0.43 nA | 0.43 nA |

The current flows into the filter and comes almost entirely from the reverse-biased drain junctions of the PMOS switches (6 um, 10 um and 0.5 um) to their n-well at vdd, about 75 pA per um. The PMOS widths are held down for this reason. Both were widened for C1 = 140 pF (from 5 um and 6 um), which raised the leakage over the 1 nA that the first cut met, by up to 0.07 nA inside the moved window. These figures come from a .dc sweep of a source on vctrl at the slow corner and 125 C with the bias block driving vref (commit 69a792f, sense switch then 4 um). An 8 um sense switch moved them by 0.002 nA. At 1.0 nA against a pump current of at least 3.9 uA, the static phase offset is under 6 ps.

## Testbench

`benches/preset.sp` is a plain deck. It drives tap_en, preset and tap_sel0 to tap_sel4 as logic through 1 kOhm with 100 ps edges. vctrl carries 50 fF for the regulator's input (`cload_vctrl`) and the charge pump itself, disabled. `above` carries 5 fF for the logic input. vref and the pump's bias come from the bias block itself, with the regulator's input diode on ibias_reg, so every corner is judged on its own taps. The filter starts discharged with tap_en low, where the operating point has the buffer off at every corner. tap_en rises at 50 ns, and presets follow at 300 ns (to T0), 1400 ns (T0 to T31) and 2500 ns (T31 to T0). Each is held for 800 ns, and the selection changes 200 ns before the second and the third. Three comparator checks follow, at T1, T16 and T30. Each presets the plate to the tap for 500 ns, releases it, keeps the preset tap selected (the half-step point above the plate) and then selects the tap below (the half-step point below it), and reads `above` 180 ns after each change.

| Figure | Meaning |
|---|---|
| error_mv | the largest of abs(vctrl − tap) and abs(plate − tap) 300 ns after each preset rise, with tap read from the selected tap node |
| settle_ns | the longest time from a preset rise until both nodes stay within 5 mV of the tap |
| above_ok | 1 if all six readings of `above` were right, else 0 |

## Results

The bench was run with `signoff sim signoff/reimon.toml preset --corner CORNER` at the three corners on the half-step comparator (commit 95bcffa). The crossings were last run on commit 13508da, before the comparator was enlarged, with hand-run copies of the deck.

| Corner | error_mv | settle_ns | above_ok |
|---|---|---|---|
| typical | 1.401 | 203.5 | 1 |
| slow | 3.328 | 288.4 | 1 |
| fast | 0.904 | 146.3 | 1 |
| slow_cold (13508da) | 2.050 | 268.4 | 1 |
| fast_hot_low (13508da) | 1.997 | 190.6 | 1 |
| slow_passives_low (13508da) | 4.328 | 271.3 | 1 |
| fast_passives_high (13508da) | 0.858 | 161.0 | 1 |

The row preset_settle (at most 5 mV) is met in every run, and `above` read right in every run. The larger comparator gate on the tap node raised the slow corner's error from 2.48 to 3.33 mV. error_mv is the worst of all six presets, not only the largest step. Mismatch was not simulated in the preset bench, and the buffer's random offset comes on top of these figures.
