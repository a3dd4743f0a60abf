# tia_sg13g2: transimpedance amplifier on IHP SG13G2

tia_sg13g2 is an inductorless common-source transimpedance amplifier with split resistive feedback
(Rf1, Rf2) and a gm2 cell that extends its bandwidth, for a burst-mode optical receiver. It turns
a photodiode's current into a voltage on OUT and holds OUT's mean on REF, so that the next stage
can take OUT - REF. A sequencer enables it (EN) and opens a fast-settle window (FS) at the start
of a burst. Every figure below comes from the sign-off run of section 8, on the netlist extracted
from the layout with wire resistance and capacitance.

## 1. Pins

The pins are listed below in the order of the cell's subcircuit.

| pin | direction | function | level |
|---|---|---|---|
| IN | input | photodiode current in; the cathode of the photodiode is placed here | DC level 0.677 V at tt |
| OUT | output | transimpedance output; falls as current enters IN | DC level 0.677 V at tt |
| REF | output | OUT low-passed by the offset hold, the reference for the next stage | DC level 0.677 V at tt |
| EN | input | enable, active high; low turns the supply current off. REF is not held while EN is low, and the FS window sets it again at each enable | 0 or VDD |
| FS | input | fast settle, active high; the sequencer pulses it after EN rises | 0 or VDD |
| G2EN | input | gm2 bandwidth extension on, active high | 0 or VDD |
| VDD | supply | supply | 1.2 V nominal |
| VSS | ground | ground and substrate | 0 V |

The DC levels come from the Verilog-A model's fit to the same extraction at tt (views/veriloga/tia_sg13g2.params).

## 2. Operating conditions

Every binding row holds at each corner below, with the photodiode capacitance cpd on IN, a dark
input, the load cload on OUT and the sequencer clocked at 500 MHz.

| corner | process | VDD (V) | temperature (C) | resistors | capacitors | cpd (fF) | cload (fF) |
|---|---|---|---|---|---|---|---|
| tt | tt | 1.2 | 27 | typ | typ | 150 | 50 |
| ss_hot_rhigh | ss | 1.08 | 85 | wcs | wcs | 150 | 50 |
| ss_hot_rlow | ss | 1.08 | 85 | bcs | bcs | 150 | 50 |
| ff_cold_rlow | ff | 1.32 | -40 | bcs | bcs | 150 | 50 |
| ff_cold_rhigh | ff | 1.32 | -40 | wcs | wcs | 150 | 50 |
| sf | sf | 1.2 | 27 | typ | typ | 150 | 50 |
| fs | fs | 1.2 | 27 | typ | typ | 150 | 50 |

## 3. Electrical characteristics

Each binding row is given below with its worst value over the corners after extraction, where it
fell and the margin to its limit.

| row | description | limit | worst | unit | corner | least | greatest | margin |
|---|---|---|---|---|---|---|---|---|
| zt | transimpedance OUT/IN at 10 MHz | at least 54 | 55.6 | dBohm | ss_hot_rlow | 55.6 | 58.8 | 1.58 |
| bw | -3 dB bandwidth, relative to the 10 MHz transimpedance | at least 2.5 | 2.76 | GHz | ss_hot_rhigh | 2.76 | 4.37 | 0.257 |
| noise | input-referred noise current, integrated from 10 kHz to the same run's -3 dB bandwidth | at most 1 | 0.451 | uA | ss_hot_rlow | 0.369 | 0.451 | 0.549 |
| idd | supply current, enabled, dark input | at most 8 | 2.58 | mA | ff_cold_rlow | 1.21 | 2.58 | 5.42 |
| idd_off | supply current, disabled (EN low) | at most 10 | 0.0109 | uA | sf | 0.00199 | 0.0109 | 9.99 |
| peaking | largest rise of the transimpedance above its 10 MHz value | at most 1.5 | 0.904 | dB | ff_cold_rhigh | 0.00525 | 0.904 | 0.596 |
| overshoot | overshoot of OUT after a 10 uA input step; a loop that rings or diverges fails it | at most 25 | 13.2 | % | ff_cold_rhigh | 4.41 | 13.2 | 11.8 |
| settle | from the sequencer's enable request until OUT and REF both stay within 1% of their final values | at most 30 | 17.2 | ns | ss_hot_rhigh | 17.1 | 17.2 | 12.8 |

The settle figure also waits for the supply current, whose last excursion is FS's release at the
end of the window. The settle row holds with the sequencer clocked at 500 MHz
(FS high for 16 ns).

### 3.1 Mismatch

The mismatch rows hold in every sample at tt. Mean and sigma (n - 1) are taken over the samples.

| row | limit | samples | mean | sigma | worst | sample | unit |
|---|---|---|---|---|---|---|---|
| zt_mismatch | at least 54 | 30 | 57.4 | 0.116 | 57.2 | tt sample 21 | dBohm |
| bw_mismatch | at least 2.5 | 30 | 3.50 | 0.0225 | 3.46 | tt sample 14 | GHz |
| peaking_mismatch | at most 1.5 | 30 | 0.255 | 0.0238 | 0.310 | tt sample 12 | dB |
| overshoot_mismatch | at most 25 | 30 | 8.03 | 0.244 | 8.60 | tt sample 12 | % |

### 3.2 Stretch rows

The stretch rows gate nothing. Their figures are given below.

| row | description | goal | worst | unit | corner | status |
|---|---|---|---|---|---|---|
| bw_ratio | bandwidth over the same extracted TIA with the gm2 cell switched off | at least 1.5 | 1.18 | ratio | ss_hot_rlow | missed (stretch) |
| ctle_boost | peak gain of the source-degenerated CTLE above its low-frequency gain | at least 6 | - | dB | - | not measured (stretch) |
| eye | vertical eye opening of OUT-REF, PRBS7 at 5 Gb/s, 40 uA peak-to-peak input on a 20 uA mean | at least 10 | - | mV | - | not measured (stretch) |

## 4. Faults

Each fault below is planted in a copy of the project by signoff's faults check, which expects a
check to fail. An escaped fault stands open in signoff/pending.

| fault | result | text |
|---|---|---|
| gm2_quarter | caught | caught by spec:bw: 2.46 GHz (at least 2.50) at ss_hot_rhigh; 7 values from 2.46 to 3.76, 1 outside |
| rf1_half | escaped | no item of spec:zt went from pass to fail; see build/signoff/tia_sg13g2/faults/rf1_half |
| rf_open | caught | caught by lvs:tia_sg13g2: 15 nets in the layout, 14 in the schematic; in the layout, port IN lacks 1 rppd end; unmatched nets of the layout: net@(9.48,3.33) (1 rppd end) |
| sequencer_skip_fs | caught | caught by spec:settle: 7 of 7 runs gave no value: at tt, settle_ns has no value: its measure found nothing, or it is not one finite real number; see build/signoff/tia_sg13g2/faults/sequencer_skip_fs/run/spec/enable/tt/run.log |
| verify_fast_corner | caught | the command exited with 1 and printed 'worst bw picked at ff_cold_rlow' |

## 5. Physical

The cell's size and wiring are given below.

| figure | value |
|---|---|
| size (LEF) | 34.59 um x 21.365 um |
| area (signoff) | 739 um2 |
| wiring capacitance after extraction | 62.3 fF |

The LEF view is views/lef/tia_sg13g2.lef, the symbol views/xschem/tia_sg13g2.sym and the
behavioural model views/veriloga/tia.va with views/veriloga/tia_sg13g2.params.

## 6. Plots

The curves are the sign-off run's own, at 100 points a decade for the ac sweeps.

![Transimpedance at tt, G2EN high and low](datasheet/sg13g2/bode_tt.svg)

Figure 1. Transimpedance at tt, G2EN high and low.

![Transimpedance at ss_hot_rhigh, G2EN high and low](datasheet/sg13g2/bode_ss_hot_rhigh.svg)

Figure 2. Transimpedance at ss_hot_rhigh, G2EN high and low.

![Transimpedance at ss_hot_rlow, G2EN high and low](datasheet/sg13g2/bode_ss_hot_rlow.svg)

Figure 3. Transimpedance at ss_hot_rlow, G2EN high and low.

![Transimpedance at ff_cold_rlow, G2EN high and low](datasheet/sg13g2/bode_ff_cold_rlow.svg)

Figure 4. Transimpedance at ff_cold_rlow, G2EN high and low.

![Transimpedance at ff_cold_rhigh, G2EN high and low](datasheet/sg13g2/bode_ff_cold_rhigh.svg)

Figure 5. Transimpedance at ff_cold_rhigh, G2EN high and low.

![Transimpedance at sf, G2EN high and low](datasheet/sg13g2/bode_sf.svg)

Figure 6. Transimpedance at sf, G2EN high and low.

![Transimpedance at fs, G2EN high and low](datasheet/sg13g2/bode_fs.svg)

Figure 7. Transimpedance at fs, G2EN high and low.

![OUT after a 10 uA step into IN, every corner](datasheet/sg13g2/step.svg)

Figure 8. OUT after a 10 uA step into IN, every corner.

![Input-referred noise current density, every corner](datasheet/sg13g2/noise.svg)

Figure 9. Input-referred noise current density, every corner.

![EN, FS, OUT and REF as the sequencer enables the cell at tt](datasheet/sg13g2/enable.svg)

Figure 10. EN, FS, OUT and REF as the sequencer enables the cell at tt.

![-3 dB bandwidth at each corner](datasheet/sg13g2/bandwidth.svg)

Figure 11. -3 dB bandwidth at each corner.

## 7. Figures read from the plots

The figures below are read from the plotted curves.

| figure | value |
|---|---|
| -3 dB point of the Bode curve at the bw row's worst corner (ss_hot_rhigh) | 2.76 GHz |
| input noise density at tt and 1 GHz | 5.61 pA/sqrt(Hz) |

## 8. The run

The figures come from `signoff run -v signoff/tia_sg13g2.toml`, whose verdict was OPEN
(doc/signoff-sg13g2.md). The run's inputs and tools are given below.

| item | value |
|---|---|
| sizing file designs/sg13g2/tia.json | sha256 f696737b9bf16507167dde571b245981d02a1685f45fc8387c9c479b6636593e |
| layout script layout/sg13g2/tia.py | sha256 e53ad4d89d25708a90de176fdf647709c4560a3bdd46e99f2716893c5b60c261 |
| GDS build/gds/tia_sg13g2.gds, written without dates | sha256 581495fc954605a3916c6e2f85378a7ec33580d227ff82ef6134969f7c4dcd79 |
| kit | ihp-sg13g2 under PDK_ROOT |
| corner library ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib | sha256 03d505847c880d233b341be115a1e5460edf4d8e9b3e8a7df791a52fa4455d67 |
| corner library ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib | sha256 5a1f862dc304fdfe2fb9758b15d54809a688d83c3ce981dad2e8473b3e93481a |
| corner library ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib | sha256 2c18502104146804444a567abfe7d00520752bf75426809f9d79f40198fe9c1e |
| corner library ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib | sha256 4fc4a0f17ca2aef66ca38c2d2e7cead3307b69508d304ed073129565ec1c3e56 |
| ngspice | 45 |
| KLayout | 0.30.8 |
| Magic | 8.3.629 |
| Netgen | 1.5.321 |
| signoff | 1.6c |
