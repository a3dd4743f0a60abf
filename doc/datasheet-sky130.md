# tia_sky130: transimpedance amplifier on SKY130

tia_sky130 is an inductorless common-source transimpedance amplifier with split resistive feedback
(Rf1, Rf2) and a gm2 cell that extends its bandwidth, for a burst-mode optical receiver. It turns
a photodiode's current into a voltage on OUT and holds OUT's mean on REF, so that the next stage
can take OUT - REF. A sequencer enables it (EN) and opens a fast-settle window (FS) at the start
of a burst. Every figure below comes from the sign-off run of section 8, on the netlist extracted
from the layout with wire resistance and capacitance.

## 1. Pins

The pins are listed below in the order of the cell's subcircuit.

| pin | direction | function | level |
|---|---|---|---|
| IN | input | photodiode current in; the cathode of the photodiode is placed here | DC level 1.010 V at tt |
| OUT | output | transimpedance output; falls as current enters IN | DC level 1.011 V at tt |
| REF | output | OUT low-passed by the offset hold, the reference for the next stage | DC level 1.011 V at tt |
| EN | input | enable, active high; low turns the supply current off. REF is not held while EN is low, and the FS window sets it again at each enable | 0 or VDD |
| FS | input | fast settle, active high; the sequencer pulses it after EN rises | 0 or VDD |
| G2EN | input | gm2 bandwidth extension on, active high | 0 or VDD |
| VDD | supply | supply | 1.8 V nominal |
| VSS | ground | ground and substrate | 0 V |

The DC levels come from the Verilog-A model's fit to the same extraction at tt (views/veriloga/tia_sky130.params).

## 2. Operating conditions

Every binding row holds at each corner below, with the photodiode capacitance cpd on IN, a dark
input, the load cload on OUT and the sequencer clocked at 500 MHz.

| corner | process | VDD (V) | temperature (C) | resistors | capacitors | cpd (fF) | cload (fF) |
|---|---|---|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typ | typ | 150 | 50 |
| ss_hot_rhigh | ss | 1.62 | 85 | high | high | 150 | 50 |
| ss_hot_rlow | ss | 1.62 | 85 | low | low | 150 | 50 |
| ff_cold_rlow | ff | 1.98 | -40 | low | low | 150 | 50 |
| ff_cold_rhigh | ff | 1.98 | -40 | high | high | 150 | 50 |
| sf | sf | 1.8 | 27 | typ | typ | 150 | 50 |
| fs | fs | 1.8 | 27 | typ | typ | 150 | 50 |

## 3. Electrical characteristics

Each binding row is given below with its worst value over the corners after extraction, where it
fell and the margin to its limit.

| row | description | limit | worst | unit | corner | least | greatest | margin |
|---|---|---|---|---|---|---|---|---|
| zt | transimpedance OUT/IN at 10 MHz | at least 54 | 60.5 | dBohm | ss_hot_rlow | 60.5 | 63.6 | 6.53 |
| bw | -3 dB bandwidth, relative to the 10 MHz transimpedance | at least 1.2 | 1.80 | GHz | ss_hot_rhigh | 1.80 | 2.71 | 0.602 |
| noise | input-referred noise current, integrated from 10 kHz to the same run's -3 dB bandwidth | at most 0.8 | 0.283 | uA | ss_hot_rlow | 0.224 | 0.283 | 0.517 |
| idd | supply current, enabled, dark input | at most 8 | 3.98 | mA | ff_cold_rlow | 2.02 | 3.98 | 4.02 |
| idd_off | supply current, disabled (EN low) | at most 10 | 0.073 | uA | fs | 0.00401 | 0.073 | 9.93 |
| peaking | largest rise of the transimpedance above its 10 MHz value | at most 1.5 | 0.893 | dB | ff_cold_rhigh | 0.192 | 0.893 | 0.607 |
| overshoot | overshoot of OUT after a 10 uA input step; a loop that rings or diverges fails it | at most 25 | 13.1 | % | ff_cold_rhigh | 6.85 | 13.1 | 11.9 |
| settle | from the sequencer's enable request until OUT and REF both stay within 1% of their final values | at most 30 | 17.6 | ns | ss_hot_rhigh | 17.4 | 17.6 | 12.4 |

The settle figure also waits for the supply current, whose last excursion is FS's release at the
end of the window. The settle row holds with the sequencer clocked at 500 MHz
(FS high for 16 ns).

### 3.1 Mismatch

The mismatch rows hold in every sample at tt. Mean and sigma (n - 1) are taken over the samples.

| row | limit | samples | mean | sigma | worst | sample | unit |
|---|---|---|---|---|---|---|---|
| zt_mismatch | at least 54 | 30 | 62.3 | 0.0770 | 62.1 | tt sample 12 | dBohm |
| bw_mismatch | at least 1.2 | 30 | 2.22 | 0.0136 | 2.20 | tt sample 22 | GHz |
| peaking_mismatch | at most 1.5 | 30 | 0.531 | 0.0312 | 0.594 | tt sample 7 | dB |
| overshoot_mismatch | at most 25 | 30 | 10.1 | 0.262 | 10.7 | tt sample 29 | % |

### 3.2 Stretch rows

The stretch rows gate nothing. Their figures are given below.

| row | description | goal | worst | unit | corner | status |
|---|---|---|---|---|---|---|
| bw_ratio | bandwidth over the same extracted TIA with the gm2 cell switched off | at least 1.5 | 1.31 | ratio | ss_hot_rlow | missed (stretch) |
| ctle_boost | peak gain of the source-degenerated CTLE above its low-frequency gain | at least 6 | - | dB | - | not measured (stretch) |
| eye | vertical eye opening of OUT-REF, PRBS7 at 2.5 Gb/s, 40 uA peak-to-peak input on a 20 uA mean | at least 10 | - | mV | - | not measured (stretch) |

## 4. Faults

Each fault below is planted in a copy of the project by signoff's faults check, which expects a
check to fail. An escaped fault stands open in signoff/pending.

| fault | result | text |
|---|---|---|
| gm2_quarter | escaped | no item of spec:bw went from pass to fail; see build/signoff/tia_sky130/faults/gm2_quarter |
| rf1_half | escaped | no item of spec:zt went from pass to fail; see build/signoff/tia_sky130/faults/rf1_half |
| rf_open | caught | caught by lvs:tia_sky130: 15 nets in the layout, 14 in the schematic; in the layout, port IN lacks 1 res_high_po end; unmatched nets of the layout: net@(16.6,0) (1 res_high_po end) |
| sequencer_skip_fs | caught | caught by spec:settle: 7 of 7 runs gave no value: at tt, settle_ns has no value: its measure found nothing, or it is not one finite real number; see build/signoff/tia_sky130/faults/sequencer_skip_fs/run/spec/enable/tt/run.log |

## 5. Physical

The cell's size and wiring are given below.

| figure | value |
|---|---|
| size (LEF) | 87.03 um x 30.525 um |
| area (signoff) | 2660 um2 |
| wiring capacitance after extraction | 207 fF |

The LEF view is views/lef/tia_sky130.lef, the symbol views/xschem/tia_sky130.sym and the
behavioural model views/veriloga/tia.va with views/veriloga/tia_sky130.params.

## 6. Plots

The curves are the sign-off run's own, at 100 points a decade for the ac sweeps.

![Transimpedance at tt, G2EN high and low](datasheet/sky130/bode_tt.svg)

Figure 1. Transimpedance at tt, G2EN high and low.

![Transimpedance at ss_hot_rhigh, G2EN high and low](datasheet/sky130/bode_ss_hot_rhigh.svg)

Figure 2. Transimpedance at ss_hot_rhigh, G2EN high and low.

![Transimpedance at ss_hot_rlow, G2EN high and low](datasheet/sky130/bode_ss_hot_rlow.svg)

Figure 3. Transimpedance at ss_hot_rlow, G2EN high and low.

![Transimpedance at ff_cold_rlow, G2EN high and low](datasheet/sky130/bode_ff_cold_rlow.svg)

Figure 4. Transimpedance at ff_cold_rlow, G2EN high and low.

![Transimpedance at ff_cold_rhigh, G2EN high and low](datasheet/sky130/bode_ff_cold_rhigh.svg)

Figure 5. Transimpedance at ff_cold_rhigh, G2EN high and low.

![Transimpedance at sf, G2EN high and low](datasheet/sky130/bode_sf.svg)

Figure 6. Transimpedance at sf, G2EN high and low.

![Transimpedance at fs, G2EN high and low](datasheet/sky130/bode_fs.svg)

Figure 7. Transimpedance at fs, G2EN high and low.

![OUT after a 10 uA step into IN, every corner](datasheet/sky130/step.svg)

Figure 8. OUT after a 10 uA step into IN, every corner.

![Input-referred noise current density, every corner](datasheet/sky130/noise.svg)

Figure 9. Input-referred noise current density, every corner.

![EN, FS, OUT and REF as the sequencer enables the cell at tt](datasheet/sky130/enable.svg)

Figure 10. EN, FS, OUT and REF as the sequencer enables the cell at tt.

![-3 dB bandwidth at each corner](datasheet/sky130/bandwidth.svg)

Figure 11. -3 dB bandwidth at each corner.

## 7. Figures read from the plots

The figures below are read from the plotted curves.

| figure | value |
|---|---|
| -3 dB point of the Bode curve at the bw row's worst corner (ss_hot_rhigh) | 1.80 GHz |
| input noise density at tt and 1 GHz | 4.81 pA/sqrt(Hz) |

## 8. The run

The figures come from `signoff run -v signoff/tia_sky130.toml`, whose verdict was OPEN
(doc/signoff-sky130.md). The run's inputs and tools are given below.

| item | value |
|---|---|
| sizing file designs/sky130/tia.json | sha256 4fcc00aa07325e63061ef31b80b990caf334c913876bf6ff8887ff74baebf561 |
| layout script layout/sky130/tia.tcl | sha256 5d4553fe4a993e7c70333ea68b5e76c911d79b8123fa06686d2fcb421bc5352c |
| GDS build/gds/tia_sky130.gds, written without dates | sha256 dba03ccc2c6fdc3c5cb0d4f3fb4997a54d64995e9e5e05e303737cdfb3a81146 |
| kit | sky130A under PDK_ROOT |
| corner library sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice | sha256 1079c5af023f59628e61e4749be70e94d165c9dde71b93b8da63cbf7a857f35f |
| corner library sky130A/libs.tech/combined/continuous/parameters_res_nom.spice | sha256 bc2401ac75547b56a48cf11c1ab5dedb37c72d518a8ef3d5abf5d2cdea083be6 |
| corner library sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice | sha256 74a1f0933e3220061816ba11b15a2192760a1c95e250e67ffd1bde6b8a5e5ae9 |
| corner library sky130A/libs.tech/combined/continuous/models_global.spice | sha256 ac9df6f40a23e46d0aa65268e3006915e6da4e398017b562afbd17ce1d9e171f |
| corner library sky130A/libs.tech/combined/continuous/models_fet.spice | sha256 18be82d04a5a300410475eda3bb4f569b2fe092d9accdc4215ec7179b1894f18 |
| corner library sky130A/libs.tech/combined/continuous/models_bjt.spice | sha256 dddf98199f127049c8f4386ee3e2e173a9098d0a4916be93055eb394d2a4555d |
| corner library sky130A/libs.tech/combined/continuous/models_diodes.spice | sha256 afdcf7595bee58671b42d06647dc525da132e03d0891589d86af296f93bdaebf |
| corner library sky130A/libs.tech/combined/continuous/models_resistors.spice | sha256 d406fec360a7a35e473b7ce260c5b5f0ad75c95faa26d1d24fb2aa32d2f1ae6f |
| corner library sky130A/libs.tech/combined/continuous/models_capacitors.spice | sha256 c31dc25abbb8948f2cbc0173e2dcd6eeaabb621d8d3aa7f017c15a89486293df |
| corner library sky130A/libs.tech/combined/corners/tt.spice | sha256 a1855dbd79d8a8aa1335aa4b99086c14a629bca1cf77250313bf6aa9719a72b9 |
| corner library sky130A/libs.tech/combined/corners/tt/specialized_cells.spice | sha256 658f71e2e534f48984ca055aa3c73982dedc3e52abdaf16b324576dc0fdb62ac |
| corner library sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice | sha256 824e6e0c321f3c8be8d6d61b343124bff1b52f692354b73b542d37df5b208cbf |
| corner library sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice | sha256 8857d79fd6ff76382e41703fa80608c3ec580ed93bf5dc21a82b4438cb0891f7 |
| corner library sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice | sha256 1ddb06ebec4e73ea630b9e6ae759db3410ee04da3678ace417cb3aa28e4f7880 |
| corner library sky130A/libs.tech/combined/continuous/parameters_res_high.spice | sha256 a776f09e5a7177c9450b7d05daa324261e2f133e78ece987f85be430787dc8be |
| corner library sky130A/libs.tech/combined/continuous/parameters_cap_high.spice | sha256 9aae3a661e7d9ba2ce151e5cca728a2ddc14ee8d73cd19717ed331016918d376 |
| corner library sky130A/libs.tech/combined/corners/ss.spice | sha256 a15173064d4cae6d629e799a4e6242225a7887f4c7de4ad8fc0a096d0de00f3d |
| corner library sky130A/libs.tech/combined/corners/ss/specialized_cells.spice | sha256 3274a8b79dfe72c853ebcde7b7e855a2a5c81d01b01d742bb425c0cbc8939e22 |
| corner library sky130A/libs.tech/combined/rescap/res_high__cap_high.spice | sha256 8cdd3bd9f58742d694e81de07e7b7186f637b0f8311abb0a1c6c1ee46dd7ab96 |
| corner library sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice | sha256 63114fc42284a662dd4a21fc3a99ade2c2eb76e3b3d7d88de0b088b74c285dc9 |
| corner library sky130A/libs.tech/combined/continuous/parameters_res_low.spice | sha256 b75c5714f065f65be8b052338f9aa7418d69f005d64803e77e7735064715c238 |
| corner library sky130A/libs.tech/combined/continuous/parameters_cap_low.spice | sha256 96ebe0bbb20519295bc7a23e29a388586bd249edd03e73c495dc032652f7fa76 |
| corner library sky130A/libs.tech/combined/rescap/res_low__cap_low.spice | sha256 2c0e4e60381185ec999c86ca7a2c422e01f8c19cca67fbe47dc19233be9e4b66 |
| corner library sky130A/libs.tech/combined/rescap/res_low__cap_low__lin.spice | sha256 7d9683cbd9caf85f54cf2491a720de7b8b159be467aab5e6d0b87833e3edf391 |
| corner library sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice | sha256 b02aa2816444bc5f2c053c7ed35f178c344d03db914082df7c8556a4380aaf3e |
| corner library sky130A/libs.tech/combined/corners/ff.spice | sha256 3f83bee66d423b53f6b13ea36be823be92d3d89d8c20e8cbe6e766789c5ec0f2 |
| corner library sky130A/libs.tech/combined/corners/ff/specialized_cells.spice | sha256 3f6580d1d5c7997a747964fee6e145dddfc2aaa66d18e0707fe76972a436f127 |
| corner library sky130A/libs.tech/combined/continuous/parameters_fet_sf.spice | sha256 20be6d9570a0a3cde62f94e3c5771e907cff5862d2167dd3bbe404e17bc35a7b |
| corner library sky130A/libs.tech/combined/corners/sf.spice | sha256 8c1d7c09f1a7590cc6b740a80fd6d903762ce556158cc5d2eb58255bcafc60fd |
| corner library sky130A/libs.tech/combined/corners/sf/specialized_cells.spice | sha256 cc38ff465cab0d308a68eecc37e69811df5808475a8d1af3c4df1781da1d384e |
| corner library sky130A/libs.tech/combined/continuous/parameters_fet_fs.spice | sha256 1f77a3d84a81d6c1fda2e3baf9c703d7a5b9e770937b4f5fb5122026db8a6a4c |
| corner library sky130A/libs.tech/combined/corners/fs.spice | sha256 39035286ec5005abb81d0c8f3e3eeae17eecc832f050eda870a8f0eb5f266c90 |
| corner library sky130A/libs.tech/combined/corners/fs/specialized_cells.spice | sha256 1cdb33f29b6f1b5a2eb3af8956711aa0085d164eb483134e69e6ee40864ea922 |
| ngspice | 45 |
| KLayout | 0.30.8 |
| Magic | 8.3.629 |
| Netgen | 1.5.321 |
| signoff | 1.6c |
