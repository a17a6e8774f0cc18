# trim_dac: supply current of the ladder

The ladder now drives vctrl from binary-weighted legs for code8 to code5 and keeps an R-2R only from code4 down to the half-LSB section. Every resistor that sets a ratio is the same 5.2 kΩ unit of res_high_po, 2 µm by 30.75 µm. A leg is made of branches of four units in series: code8 has eight branches, code7 four, code6 two and every other leg one. The R-2R's series elements are two units, and code5's leg is both the last weighted leg and the top of the R-2R. The output resistance (0.65 kΩ at tt), the span resistor and the filter are as before.

The switches follow their legs' conductance from code4 up (Wn 56, 28, 14, 7 and 7 µm from code8 to code4, Wp = 4.3 Wn), so every heavy leg carries the same 0.52 % of switch resistance and the P and N drift at the corners scales those weights alike. code3 to code0, the half-LSB switch and the termination keep Wn = 2 µm, 1.8 % of their 20.8 kΩ legs. The last unit of each branch is shortened by the branch's share of its switch's on-resistance at tt (761 Ω µm), as in the trim_dac switch-resistance note.

## Why the R-2R drew 1.57 mA

A voltage-mode R-2R passes current from its high legs to its low legs through the low series resistors of every section. Legs that meet on one node pass only what the output level needs, which is the least any resistor network with the same output resistance can draw (vdd·x·(1 − x)/Rout, with x = vctrl/vdd). We solved the ideal networks (no switches, 1.8 V, 0.65 kΩ output, span included) over all 512 codes in a scratch nodal solve in Python to choose how many bits to weight:

| Bits weighted above the R-2R | 0 | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|---|
| Mean supply current (mA) | 1.577 | 0.962 | 0.683 | 0.558 | 0.502 | 0.478 |

The bound is 0.46 mA. Three bits get within a fifth of it, and each further bit doubles the units of the R-2R below it for a few tens of microamperes.

Raising the unit resistance of the R-2R instead would have cut the current only in proportion, so halving it would have doubled the output resistance, the time constant and the ripple that the varactors leave on vctrl. That version was not simulated. A trial of the new ladder with every unit 1.5 times as long (46.12 µm, span scaled with it, run from a scratch copy with the same commands) drew 376 µA mean at tt, but settle_ns read 10.16 at tt, 12.24 with ss at 85 °C and 12.76 with ff and high passives, against 13.6 and before the drawn tree's wire lands on vctrl. We kept the 0.65 kΩ output.

## Results

Before is commit fe27a89, after is the ladder above. Every figure comes from `signoff sim signoff/phasetree.toml dac_static` or `dac` at the named corner, on the schematic.

| Figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after | Row |
|---|---|---|---|---|---|---|---|
| idd_mean_ua | 1567.8 | 558.4 | 1272.5 | 456.0 | 1960.9 | 705.0 | |
| dnl_max_lsb | 0.020 | 0.002 | 0.047 | 0.010 | 0.117 | 0.010 | ≤ 0.5 |
| half_step_lsb | 0.506 | 0.500 | 0.518 | 0.502 | 0.504 | 0.500 | 0.4 to 0.6 |
| rout_ohm | 650.0 | 649.5 | 718.3 | 716.3 | 573.4 | 574.2 | |
| settle_ns | 5.99 | 6.77 | 5.47 | 7.03 | 5.47 | 5.99 | ≤ 13.6 |
| tau_ns | 0.910 | 1.002 | 0.615 | 0.930 | 0.788 | 0.870 | |
| ripple_lsb | 32.7 | 31.0 | 51.3 | 47.7 | 43.6 | 41.7 | |

The DNL at the corners fell because every heavy leg now carries the same share of switch resistance, so the switches' drift moves those weights together. In the R-2R the series resistors carry no switch.

Under mismatch, 30 samples at tt (`--samples 30`, fixed seeds) gave dnl_max_lsb 0.07 to 0.36, mean 0.20, against 0.10 to 0.84, mean 0.43, for fe27a89, where 11 of the 30 samples were above 0.5 LSB. The weighted legs hold 60 of the 100 units because their matching sets the MSB transitions. The resistor bodies cover about 6350 µm² against 7430 µm² before.

## At the lock

The saving depends on where the search ends. Every final code has the half-LSB section set. At 255.5, where top ends at tt and 960 MHz, only code8's leg is high in the R-2R, so it already drew the least current possible there. There the two ladders draw the same. `signoff sim signoff/phasetree.toml top --corner tt --at flo_mhz=960` on the new ladder read step_error_max_deg 0.833, idd_ma 14.29 and cal_cycles 180.5, against 0.85, 14.29 and 180.5 in the sign-off run of ded8a61, whose cells differ from these only in trim_dac. One code away the R-2R draws nearly twice as much. The figures below are from the dac_static deck at tt with the half-LSB section held set (a scratch copy of the deck on the schematic).

| Code | 207.5 | 254.5 | 255.5 | 256.5 | 264.5 |
|---|---|---|---|---|---|
| R-2R, fe27a89 (µA) | 1148 | 974 | 519 | 974 | 1344 |
| weighted legs (µA) | 600 | 576 | 520 | 574 | 594 |

Over all codes with the half-LSB section set the mean is 1342 µA for the R-2R and 529 µA for the new ladder. Mismatch moves the lock (the mismatch bench note records 264.5 for one sample), and so may the drawn tree's wire. Off 255.5 the saving at tt is 0.40 mA one code either side and 0.75 mA at 264.5.

The crossings are in the crossings note. There the worst settle_ns is 8.07 (ss at 85 °C, and ff with high passives), and dnl_max_lsb is at most 0.036.

## What failed on the way

Weighted legs of the old 8 µm units (strings of 2, 4 and 8 units of 1.3 kΩ) above an R-2R of 2 µm units gave dnl_max_lsb 0.11 at tt, 0.37 at ss_cold, 0.17 at ff_hot, 0.19 with ff and high passives and 0.39 with ss and low passives (dac_static, the last two from a scratch configuration with those corners). Resistors of two widths do not hold their ratio across corners. The kit moves the body width by ±0.011 µm with the process corner, which is 0.55 % of a 2 µm resistor and 0.14 % of an 8 µm one, and its heads have no temperature coefficient while the body has 0.51 × 10⁻³/K. At code6's weight of 64 LSB, 0.4 % is 0.26 LSB. Hence one unit geometry for every resistor that sets a ratio. The span resistor sets only the gain and stays a single 8 µm resistor.

The new ladder settles more slowly than the R-2R (tau_ns 0.93 against 0.62 at ss_cold, settle_ns 7.03 against 5.47). The units' poly-to-substrate capacitance now hangs on 20.8 kΩ branches instead of 2.6 kΩ legs. The AC output impedance at code 128 at ss_cold showed about 240 fF at vctrl against 84 fF for the R-2R, and with that capacitance switched off in a scratch copy of the deck tau_ns was 0.75 against 0.64. The rest of the gap is not in the ladder's linear response. With a 2 pF capacitor for a load, 50 ps code edges and that capacitance off as well, the two ladders settled alike (9.60 and 9.56 LSB left 4 ns after the step). In the bench the buf_2 cells take about 2 ns to swing the code switches' gates. The code7 switch now has less gate, so its leg fell earlier (1.38 V against 1.50 V, 1.2 ns after the step), and vctrl stayed up to 10 mV (6 LSB) below the R-2R's for about 1.5 ns. Both effects leave settle_ns well inside its row, so nothing was changed for them.
