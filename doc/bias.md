# bias Datasheet

## 1 Description

`bias` is the shared bias cell of the filter. A ΔVBE/R core of npn13G2
instances in a 1 to 8 ratio sets a reference current Iref = NF·VT·ln 8/Rp,
where Rp is an rppd resistor. Two matched sg13_hv_nmos devices hold the
emitters of the single HBT (Q1) and of the eight (Q8) at the same voltage,
and a 1:1 sg13_hv_pmos mirror forces equal currents in the two legs. Because
Iref is proportional to VT and inversely proportional to rppd, the emitter
resistance VT/It of every gm cell scales with rppd like its Re, so G tracks
1/R over process and temperature and the trim corrects only R·C.

Scaled copies of the PMOS mirror feed one diode-connected replica for each
tail role. The replica is the tail device of that role with its own
degeneration, carrying the tail current, so its gate is the gate line of
every tail of the role. The VCM generator is a PMOS copy of Iref flowing
through rppd units into a VBE multiplier, which gives a PTAT part and a
scaled VBE that cancel to first order in temperature. A start-up circuit
pulls the PMOS gate line low while the core is off.

The cell is drawn by `coast-sizer netlist --cell bias` and `layout/bias.py`
from `design/lpf.json`, the Gummel fit in `models/fits.json` and
`coast_sizer.cells.node_load.cmfb_tail`.

## 2 Ports

The ports are listed below in the order of the subcircuit.

| Port | Direction | Function |
|---|---|---|
| VBN | output | gate line of every gm_cell tail, from a replica carrying 2·It of gm_cell |
| VBI | output | gate line of every gm_int tail, from a replica carrying 2·It of gm_int |
| VBC | output | gate line of the node loads' common-mode feedback tails, from a replica of the larger tail |
| VCM | output | output common-mode reference, 1.45 V, drives MOS gates only |
| VDD | supply | 2.375 to 2.625 V |
| VSS | ground | substrate, guard ring, dummies and every return |

## 3 Sizes

The sizes below are those of `cells/bias.spice` at commit 0ed3c79 with the
working tree of this change. Every
npn13G2 is Nx = 1, le = 0.9 µm, we = 0.07 µm, taken from the gm_cell entry
of the design file. Every rppd unit is 1 µm wide. The tail replicas read
their sizes from the design file and from `cmfb_tail`, so they follow any
new sizing.

| Block | Instances | Device | Size |
|---|---|---|---|
| Core HBTs | XQ1, XQ81 to XQ88 | npn13G2 | 1 and 8 instances, diode-connected |
| Core resistor Rp | XRP | rppd | w = 1 µm, l = 42.6 µm (11.01 kΩ) |
| Core NMOS pair | XMN1, XMN2 | sg13_hv_nmos | w = 25 µm, l = 5 µm, 5 fingers each |
| Core PMOS mirror | XMP1, XMP2 | sg13_hv_pmos | w = 30 µm, l = 4 µm, 2 fingers each |
| VBN source and replica | XMON, XMRN, XRRN | pmos, nmos, rppd | 147/4 µm in 10 fingers, 35/2 µm in 7 fingers, 1 × 6.32 µm |
| VBI source and replica | XMOI, XMRI, XRRI | pmos, nmos, rppd | 162/4 µm in 11 fingers, 30/1 µm in 6 fingers, 1 × 17.2 µm |
| VBC source and replica | XMOC, XMRC, XRRC | pmos, nmos, rppd | 300/4 µm in 20 fingers, 50/1 µm in 10 fingers, 2 × 30.86 µm |
| VCM source | XMOV | sg13_hv_pmos | 120/4 µm in 8 fingers |
| VCM resistors R2, R4, R5 | XRV1 to XRV2, XRT1 to XRT8, XRB1 to XRB21 | rppd | 2 units of 42.6 µm, 8 segments of 40.66 µm, 21 units |
| VCM device | XQV | npn13G2 | 1 instance |
| Dummy HBTs | XQD1 to XQD15 | npn13G2 | every terminal on VSS |
| Start-up | XMS1, then XMS2 and XMS3 | pmos, nmos | 0.5/40 µm, 2/1 µm each |

The cell holds 25 npn13G2 instances (9 in the core, 1 in the VCM generator
and 15 dummies) and no m= on any instance.

## 4 Hand Calculation

### 4.1 Reference current

Equal leg currents put VBE(Q1, I) − VBE(Q8, I/8) = I·Rp across Rp, so
Iref = NF·VT·ln 8/Rp. With the fitted NF of 1.0234 at tt, NF·VT·ln 8 is
55.04 mV at 27 °C, and Rp is sized for 5.0 µA. That gives 11.01 kΩ, or
42.6 µm at 260 Ω per square and an effective width of 1.006 µm. The bench compares the
current in the Rp leg with VT·ln 8/Rp, without NF, at the corner's sheet
resistance and temperature (`cell.rppd_at`), which gives 4.885, 5.240 and
4.257 µA at tt, ss and ff. The simulated current lies above that by NF − 1
(1.5 to 3.5 % over the corners' fits) and below it by the contact
resistance of Rp (70 Ω, 0.6 %), which the kit helpers leave out. The rest,
under 1 %, comes from the finite output resistance of the core devices.
The limit is 5 %.

### 4.2 Tail references and mirror ratios

Every output source has the unit's length and its width scaled by its
current over Iref, with fingers of close to 15 µm. The ratios are listed
below with the current they give at tt.

| Output | Ratio | Width, fingers | Current at tt |
|---|---|---|---|
| VBN | 4.9 | 147 µm, 10 of 14.7 µm | 2·It of gm_cell, 24.5 µA |
| VBI | 5.4 | 162 µm, 11 of 14.73 µm | 2·It of gm_int, 27.0 µA |
| VBC | 10.0 | 300 µm, 20 of 15 µm | `cmfb_tail` current, 50.0 µA |
| VCM | 4 | 120 µm, 8 of 15 µm | 20.0 µA |

The node loads' common-mode feedback tails are sized in the design file,
40 µA a tail in node_load1 and 50 µA in node_load2. `cmfb_tail` draws every
tail with the same width per µA and the same degeneration drop, so one gate
line serves both, and the VBC replica is the larger tail (node_load2's).

The width ratios are exact. The output sources sit at 1.05 to 1.69 V of
source-drain voltage at tt against 0.86 V for the diode, which the 4 µm
length holds to +0.1 to +0.2 % (simulated per device). The larger error is
the replica's drain, which sits at VGS plus its degeneration drop (0.77 to
1.07 V over the corners) while a tail's drain sits lower. A tail copy with
its drain at 0.6 V carries 0.7 to 1.2 % less than its mirror ratio times
the simulated reference at tt, and from 0.4 % more to 1.6 % less than the
sizer's current over tt, ss and ff. The sizer's model of the
tail current at a corner is `cell.tail_current`, It(tt)·(VT/VT(27 °C))/(R/R(tt)),
which the core follows exactly apart from NF.

The tail limit is 5 %. A tail error moves G by the share 2VT/It takes of
Re + 2VT/It, one fifth of the error for gm_cell (degeneration ratio 3.9) and
one ninth for gm_int (8.0), so 5 % keeps G within 1 %, under one trim
step of 1.82 %.

### 4.3 VCM

The VCM source carries 4·Iref through two Rp units (R2) into a VBE
multiplier, the HBT XQV with R4 from collector to base and R5 from base to
VSS. Hence

VCM = k·VBE + 4·2·Iref·Rp = k·VBE + 8·NF·VT·ln 8, with k = 1 + R4/R5.

The PTAT part, 8 × 55.04 mV = 0.4403 V at 27 °C, depends only on unit
counts. R5 is 21 units (231.2 kΩ), so it draws 3.2 µA and XQV carries
16.80 µA, where the Gummel fit gives VBE = 0.7404 V (the bench showed
0.7405 V and 16.84 µA at commit 96cc7be, whose core and VCM generator this
change leaves as they were). The netlist writer sets k from the design's VCM,
k = (1.45 − 0.4403)/0.7404 = 1.3636, which R4 gives as 8 segments of
40.66 µm. The hand value is 1.450 V against 1.4544 V in the schematic bench
at tt.

The PTAT part rises by 1.467 mV/K at a fixed NF. With the fitted XTI and
EG, and XQV's current rising from 12.2 to 20.7 µA over −40 to 85 °C, k·VBE
falls by about as much, and the hand model gives 1.4443, 1.4500 and
1.4503 V at −40, 27 and 85 °C. The bench's temperature sweep at tt gives
1.4397, 1.4544 and 1.4658 V, a slope of about +0.2 mV/K. In the run at
commit 96cc7be, XQV's VBE agreed with the hand model within 1.3 mV at both
ends, and the difference lies in the PTAT part. The core's drop across Rp
in that run was 42.12 and 66.83 mV at −40 and 85 °C against 42.76 and
65.68 mV at a fixed NF, so it rises about 3 % faster than absolute
temperature. The Gummel fits of the ff corner (−40 °C) and the
ss corner (85 °C) show the same trend, with NF of 1.015 and 1.035.

Over the supply range VCM changes by 5.5 mV at tt, because Iref rises by
1.0 % through the finite output resistance of the core.

### 4.4 Start-up

With the core off, NA (the NMOS gate line) is low, XMS2 is off and the long
PMOS XMS1 pulls SU to VDD, so XMS3 pulls the PMOS gate line VBP low and
current flows into both legs. Once NA passes one VBE and one VGS, XMS2 holds
SU at about 2 mV and XMS3 is off. XMS1 then costs 0.59 µA. The core
carries its full current once VDD exceeds V(NA) plus about 0.2 V for the
saturation of XMP1. That is 1.61 + 0.2 = 1.81 V at tt, which a 1 ms ramp to
2.5 V reaches at 0.725 ms against the bench's 0.702 ms.

## 5 Layout

The layout is generated by `layout/bias.py` (`make build/gds/bias.gds`),
which reads the device sizes from `cells/bias.spice`. Run into `/tmp` as the
Makefile runs it, on commit 0ed3c79 with this change's working tree, it
measures 292.84 × 83.70 µm (24 511 µm²) and has the same geometry as
`build/gds/bias.gds`.

- The HBTs form a 5 × 5 array at 6.55 × 7.0 µm pitch inside one closed p+
  guard ring tied to VSS, under one pSD sheet (`drawing.hbt_psd_sheet`).
  Q1 is in the centre and the eight Q8 instances surround it, so both
  centroids lie on the array's centre. The ring of 16 places holds the 15
  dummies and XQV.
- XMN1 and XMN2 are ten single-finger units in the order ABBAABBAAB under
  one gate bar, and XMP1 and XMP2 four units in the order ABBA, so each
  device's centroid lies within a tenth of a unit pitch of its pair's
  centre. The output PMOS
  sources stand in one row with the core mirror, all with the same length
  and finger width, in one n-well with n-well taps every 6 µm in the VDD
  rail.
- Rp and the 31 VCM units are one bank of vertical strips at 2.5 µm pitch,
  the VCM units joined as a serpentine from VCM to VSS with taps at VX and
  VY. A shorted dummy strip tied to VSS closes each end of the bank, so Rp
  does not sit at an edge. LVS drops the dummies. Each replica sits over its horizontal degeneration resistor.
- The lower row (HBT array, resistor bank, NMOS devices) rises on Metal4
  and the PMOS row drops on Metal2 to a channel of Metal3 tracks, one per
  net. The VSS rail runs along the bottom with substrate taps every 6 µm.
  VBN, VBI, VBC and VCM are labelled on their Metal3 tracks, VDD and VSS on
  their Metal1 rails.

At commit 96cc7be, `signoff run build/try/bias.toml --only drc,lvs,pex -j 1`
with the cell's [[cell]] entry of `signoff/lpf.toml` (parasitics = "rc")
passed DRC with no violation, LVS with 74 devices and 6 ports matched, and
RC extraction with 966.9 fF and 598 resistors of wiring. signoff notes that
Magic extracts no resistance in the wires to an npn13G2. The present
layout was extracted by `signoff extract` into `build/extracted/bias.spice`,
which holds 982.4 fF and 634 resistors of wiring, and the netgen comparison
of that run matched the schematic. DRC was not run on it with this change.

## 6 Bench Results

The benches are `benches/bias_dc.sp` and `benches/bias_startup.sp`. The DC
bench loads every tail reference with a copy of its tail device and
degeneration, with the drain held at 0.6 V, and adds a supply sweep and a
temperature sweep. The start-up bench ramps the supply from 0 V over 1 µs
or over 1 ms and then settles for 20 µs or 100 µs.
The reference current is the sum of the eight Q8 emitter currents, the Rp
leg that the output sources copy. A start is the time at which that
current first reaches 90 % of its final value. A start-up passes when the
supply reaches VDD within 1 %, the final current equals the DC bench's
within 1 % and the start comes at most 50 µs after the end of the ramp.

The figures below were made on commit 0ed3c79 with this change's working
tree by `coast-sizer bench bias --jobs 2 --figures doc/figures` on the
schematic, at 05:14:22 UTC on 2026-12-24 (6.6 s on two cores).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Reference current (µA) | 5.017 | 5.424 | 4.338 | |
| VT·ln 8/Rp (µA) | 4.885 | 5.240 | 4.257 | |
| Reference against VT·ln 8/Rp | +2.7 % | +3.5 % | +1.9 % | within 5 % |
| VBN tail copy, sizer (µA) | 24.42, 24.50 | 26.40, 26.28 | 21.12, 21.35 | within 5 % |
| VBI tail copy, sizer (µA) | 26.78, 27.00 | 28.93, 28.96 | 23.16, 23.53 | within 5 % |
| VBC tail copy, sizer (µA) | 49.55, 50.00 | 53.49, 53.64 | 42.88, 43.57 | within 5 % |
| VBN, VBI, VBC (V) | 0.809, 0.888, 0.999 | 0.839, 0.939, 1.074 | 0.772, 0.828, 0.912 | |
| VCM (V) | 1.4544 | 1.4725 | 1.4403 | 1.40 to 1.50 |
| Bias supply current (µA) | 132.8 | 143.2 | 115.2 | below 150 |
| Start, 1 µs ramp (µs) | 0.793 | 0.878 | 0.707 | |
| Start, 1 ms ramp (ms) | 0.702 | 0.723 | 0.686 | |

The same command with `--netlist build/extracted/bias.spice --view
extracted`, on the netlist that `signoff extract` wrote for the present
layout, gave the figures below. It ran first, at 05:13:59 UTC (22.9 s), so
the plots in `doc/figures` are those of the schematic run.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Reference current (µA) | 4.962 | 5.370 | 4.284 | |
| Reference against VT·ln 8/Rp | +1.6 % | +2.5 % | +0.6 % | within 5 % |
| VBN tail copy, sizer (µA) | 24.24, 24.50 | 26.23, 26.28 | 20.94, 21.35 | within 5 % |
| VBI tail copy, sizer (µA) | 26.53, 27.00 | 28.68, 28.96 | 22.91, 23.53 | within 5 % |
| VBC tail copy, sizer (µA) | 49.23, 50.00 | 53.18, 53.64 | 42.56, 43.57 | within 5 % |
| VCM (V) | 1.4495 | 1.4673 | 1.4360 | 1.40 to 1.50 |
| Bias supply current (µA) | 131.3 | 141.8 | 113.8 | below 150 |
| Start, 1 µs ramp (µs) | 0.931 | 1.037 | 0.826 | |
| Start, 1 ms ramp (ms) | 0.702 | 0.723 | 0.686 | |

Every check passed on both netlists at tt, ss and ff. The start-up
waveforms of the schematic are shown below for both ramps.

![start-up from a 1 µs ramp](figures/bias_startup_1us.png)
![start-up from a 1 ms ramp](figures/bias_startup_1ms.png)

## 7 Operating Range

The supply and temperature sweeps of the DC bench give the ranges below for
the schematic at tt.

| Condition | Reference current (µA) | VCM (V) |
|---|---|---|
| VDD 2.375 V | 4.990 | 1.4516 |
| VDD 2.625 V | 5.042 | 1.4570 |
| −40 °C | 3.862 | 1.4397 |
| 85 °C | 6.008 | 1.4658 |

Both benches were also run at the four crossings of
`benches/crossings.toml` with `--corners-file benches/crossings.toml --out
build/bench/crossings --jobs 2`, on both netlists, at 05:14:28 UTC (6.6 s)
and 05:14:35 UTC (26.3 s). The reference started at every
crossing from both ramps, within 1 % of its operating point and during the
ramp. The other figures are listed below, schematic first and extracted
second.

| Figure | slow_cold | fast_hot_low | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|
| Reference against VT·ln 8/Rp | −0.4 %, −1.5 % | +4.0 %, +2.7 % | −0.9 %, −2.1 % | +5.1 %, +4.1 % |
| Worst tail against the sizer | −4.3 %, −5.2 % (VBI) | +1.2 %, +0.4 % (VBN) | −4.9 %, −5.9 % (VBI) | +2.4 %, +1.8 % (VBN) |
| VCM (V) | 1.4408, 1.4374 | 1.4579, 1.4514 | 1.4296, 1.4254 | 1.4824, 1.4770 |
| Bias supply current (µA) | 91.9, 91.0 | 176.0, 173.9 | 111.7, 110.3 | 145.9, 144.4 |
| Start, 1 ms ramp (ms) | 0.793, 0.793 | 0.687, 0.686 | 0.800, 0.799 | 0.615, 0.615 |

VCM stays within 1.40 to 1.50 V at every crossing. Three limits are missed
there. The tails of the extracted netlist run up to 5.9 % under the sizer at
slow MOS and −40 °C (VBI at slow_cold, every role at
slow_mos_fast_passives), because the replicas' drains sit at 0.85 to
1.00 V of VGS and degeneration against the tails' 0.6 V. The schematic's
tails stay within 4.9 % there. The bias draws 176.0 µA (schematic) and
173.9 µA (extracted) at fast_hot_low, where every current rises with VT/R.
The schematic's reference is 5.10 % above VT·ln 8/Rp at
fast_mos_slow_passives, of which NF (1.035 in the 85 °C fit) makes 3.5 %.

## 8 Known Limits

- The diode replicas do not follow a tail's drain voltage, so at slow MOS
  and −40 °C the tails are 3.8 to 5.9 % under the sizer's current. The
  tt, ss and ff corners stay within 2.6 %.
- The bias supply current is 133 µA at tt, of which the VBC replica takes
  50 µA, and 176.0 µA at fast_hot_low.
- The reference current follows NF·VT·ln 8/Rp, and the hand comparison
  without NF leaves +0.6 to +3.5 % at tt, ss and ff.
- VCM rises by about 0.2 mV/K at tt (26 mV over −40 to 85 °C), because the
  core's ΔVBE rises about 3 % faster than absolute temperature. R4 is set
  from the hand VBE at 27 °C only.
- The start-up bench gives every node 1 TΩ to ground and uses Gear
  integration, because the extracted netlist stopped on a time step too
  small near 0.7 V of supply without them. With both, every corner and
  crossing started on both netlists at four time steps (the ramp and
  settling divided into 1500 to 3000 steps).
- The present layout was not run through the kit's DRC with this change.
- Mismatch of the core and of the mirrors is not simulated.
