# essgdrive

essgdrive is a class-G headphone driver channel for a portable audio codec on
IHP SG13G2. It is an inverting amplifier with a gain of -1 around a
three-stage operational amplifier, driving 16 ohm and 32 ohm loads from a low
rail pair of +/-0.6 V and a high pair of +/-1.5 V. A smooth handover (one
class-AB control ahead of a low and a high common-source output stage, with a
differential pair per polarity steering its current between the two stages'
gates around +/-0.40 V) keeps THD+N low through the change of rails. At
enable, a SystemVerilog sequencer mutes the input, starts the bias and the
amplifier with the output stage held at idle (high devices off, low gates on
idle replicas), releases it 72 cycles later through its DRIVE output, trims the output offset with a 6-bit current DAC
and an offset comparator, then unmutes. A rail guard turns a low output
device off once OUT comes within about 40 mV of its low rail, so a clipped
output draws no current backwards from the low rails.

Every analog block is a transistor-level xschem schematic on the kit's
sg13_hv devices, rppd resistors and cap_cmim capacitors. The assembly levels
are hand-written SPICE, and the benches are plain ngspice decks. The output
core (outstage and handover) is drawn by a KLayout script in `layout/` on the
kit's PCells, and every channel bench simulates its extraction.

## 1 Block diagram

The channel is built as shown below.

```
                         Rf 10k
            +-------------/\/\/-------------------------------+
            |                                                  |
 IN o--/\/\/--[mute]--+-- (-) stage1 -- driver ==+== low stage (+/-VLV) ==+--o OUT
        Rin           |   (+) AGND         |     +== high stage (+/-VHV) =+
        10k to AGND --+-- trimdac          |           ^   ^              |
        while muted       ^ CODE          CM1    handover (+VSW, -VSW)    |
                          |                                               |
   CLK, EN o-- sequencer -+-- lsup -- MUTE, ENA, DRIVE, CMP_CLK comparator(OUT, AGND)
                 ^                                                        |
                 +------------------ lsdown <-----------------------------+
```

## 2 Cells

The leaf cells below are xschem schematics in `xschem/`, each a wired
circuit and the source of its netlist.

| Cell | Function |
|---|---|
| bias | self-starting beta multiplier, 5 uA outputs, PTAT plus VGS/R reference for the DAC |
| stage1 | pMOS-input folded cascode, 1500 um2 input devices |
| driver | second stage with the class-AB minimum selector ahead of the low/high split, output stage held until DRIVE (high gates off, low gates on idle replicas, V1 on an idle replica), rail guard of the low gates |
| outstage | low (VPL/VNL) and high (VPH/VNH) common-source stages, inner Miller capacitors; drawn |
| handover | two pairs against +VSW and -VSW, IHO = 10 uA each; drawn |
| vswitch | rppd dividers, VSW = 2/3 VLV, cut by ENA while disabled |
| fbnet | Rin, Rf and the mute switches (120/0.45 um nMOS, 240/0.45 um pMOS) |
| trimdac | 6-bit offset-binary current DAC, 50 nA a unit, every weight from separate unit instances |
| comparator | preamplifier, regenerative latch and SR latch |
| lsup, lsdown | level shifters between the sequencer rail and +/-VHV |

The assembly is `spice/amp.spice`, `spice/channel.spice` and
`spice/hpdrv.spice`. The layout script `layout/core.py` writes
`build/layout/outstage.gds`, `build/layout/handover.gds` and the picture
`doc/core_layout.png`. The sequencer is `rtl/sequencer.sv`, which the system
bench runs in ngspice through d_cosim and Icarus Verilog. Its own checks are
a self-checking bench on the channel model (`meas/bench_sequencer.py`), a
reset test in Icarus (`benches/sequencer_reset.sv`) and a run through the
kit's stock OpenROAD flow at its slow and fast corners (`flow/`,
`meas/bench_flow.py`).

The Verilog-A model of the channel, `model/channel.va`, follows section 3
of the thesis "Class-G Headphones Amplifier". OpenVAF compiles it (`make
model`), and the model bench (`meas/bench_model.py`) fits its parameters
from block runs of the transistors at each corner and compares the two on
THD+N at 10 mW into 32 ohm. Its sweeps of THD+N against power, THD against
frequency, supply power against load power and the stereo pair's crosstalk
are make targets outside CI (`make sweeps`), recorded in
`doc/model_sweeps.rst`.

The datasheet is `doc/datasheet.rst`.

## 3 Results

The table gives the figures of the channel at the corners of the limits file
(tt: 1.5 V, 27 C; ss_cold: 1.35 V, -40 C; ff_hot: 1.65 V, 85 C). Every
channel bench simulates the output core (outstage and handover) from its
extracted layout and the other blocks from their schematics (signoff's
table marks these rows "on the schematic", and its notes list the nine
cells that were simulated from their schematic netlists). Every figure
comes from one run: the `signoff run` of `.ci/run` on a clean clone of
commit a349489 on 2026-12-22, started at 21:17 UTC, which took 40 minutes
on 8 cores and ended in SIGNOFF PASS for the drawn core and SIGNOFF FAIL
for the channel only because one planted fault was not caught (below); every
row of the channel was met. A later checkout's own figures are those of its `signoff run`,
written to `build/signoff/hpdrv/spec/table.md`. The datasheet
(`doc/datasheet.rst`) gives the same figures with their conditions.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| THD+N, 1 mW into 32 ohm | at most -70 dB | -89.5 dB | -86.5 dB | -87.8 dB |
| THD+N, 10 mW into 32 ohm, through the handover | at most -60 dB | -91.3 dB | -78.7 dB | -92.2 dB |
| THD+N, 1 mW into 16 ohm | at most -65 dB | -86.7 dB | -86.1 dB | -84.8 dB |
| Output noise, 20 Hz to 20 kHz | at most 12 uVrms at tt | 5.78 uVrms |  |  |
| Output offset after trim, 30 samples | -2 to 2 mV | -0.47 to 0.42 mV | -0.58 to 0.38 mV | -0.46 to 0.71 mV |
| Output offset before trim, sigma of 30 samples | at most 5 mV | 0.398 mV | 0.386 mV | 0.504 mV |
| Comparator input offset, sigma of 30 samples | at most 0.4 mV | 0.152 mV | 0.131 mV | 0.211 mV |
| Bias start-up, enable to half current | at most 50 us | 0.069 us | 0.133 us | 0.039 us |
| Calibration time, EN to READY | at most 200 us | 146.2 us | 146.2 us | 146.2 us |
| Gain after calibration, 1 kHz into 32 ohm | -0.99 to -1.01 at tt, -0.98 to -1.02 | -0.99995 | -0.99981 | -1.00000 |
| Quiescent power, calibrated | at most 1.9 mW at tt | 1.037 mW |  |  |
| Largest output during the trim search | at most 25 mV | 8.44 mV | 8.48 mV | 5.29 mV |
| Largest output, EN to READY | at most 25 mV | 8.44 mV | 10.48 mV | 18.37 mV |
| Largest output, ENA to 30 us after DRIVE, +/-3 mV at stage 1 | at most 25 mV | 15.7 mV | 10.5 mV | 21.3 mV |
| Phase margin, 16 ohm, OUT at 0 and +/-0.6 V | at least 55 deg | 61.6 deg | 62.4 deg | 59.6 deg |
| Phase margin, 200 pF, OUT at 0 and +/-0.6 V | at least 55 deg | 71.8 deg | 73.9 deg | 70.4 deg |
| Phase margin, 16 ohm, OUT at +/-VSW | at least 55 deg | 67.7 deg | 70.2 deg | 65.2 deg |
| Phase margin, 200 pF, OUT at +/-VSW | at least 55 deg | 73.3 deg | 73.8 deg | 68.5 deg |
| Reverse current into the low rails at clipping | at most 1 mA | 0 mA | 0 mA | 0 mA |
| Fold-back at clipping | at most 10 mV | 0.14 mV | 2.78 mV | 2.80 mV |
| Model against transistors, THD+N at 10 mW into 32 ohm | at most 3 dB | 0.03 dB | 0.003 dB | 1.17 dB |
| Model quiescent power | at most 1.9 mW | 1.037 mW | 0.655 mW | 1.511 mW |
| Sequencer bench, failed checks | 0 | 0 |  |  |
| Reset test, unknown outputs | 0 | 0 |  |  |
| Flow: routing violations, worst setup and hold slack (slow and fast, 5 % derate) | 0, at least 0 ns | 0, 19.6 ns, 0.126 ns |  |  |

The planted faults are in `tests/faults/`. In the same run four were caught
by their rows: the sequencer's comparator sense (sequencer bench), the
layout's replica width (LVS), the V1 hold replica (enable_quiet_offset) and
the comparator pair (comparator_offset_sigma at ff_hot). The class-AB idle
reference fault was not counted then, because the model bench stopped on
the faulted loop at ff_hot. The bench now prints the idle power before any
loop fit and returns normally after a failed fit, and the fault reads 2.6 to
57 mW of model idle power over the three corners (`signoff run
signoff/hpdrv.toml --only faults`, 2026-12-23, before the switch change
below).

The mute switches of fbnet are now three times wider (120/0.45 um nMOS,
240/0.45 um pMOS), because their on-resistance, which moves with the signal
current, set the second harmonic at 10 mW. Single runs of this commit's
netlists with the extracted core, one bench at one corner on 2026-12-23,
gave: THD+N at 10 mW into 32 ohm at ss_cold -95.3 dB (was -78.7 dB), the
16 ohm phase margin at ff_hot 58.1 deg at OUT = 0 (was 59.6 deg), and the
model against the transistors at ss_cold 0.11 dB. A project row holds THD at
20 kHz, 10 mW into 32 ohm (at most -70 dB, aim -75 dB); it reads -66.25 dB
at tt and is pending with its attempts in `signoff/pending`. The other
figures of the table are those of the a349489 run; this commit's own are
those of its CI run.

In the a349489 run the stretch target of -80 dB at 10 mW into 32 ohm was
missed at ss_cold (-78.7 dB); with the wider switches it reads -95.3 dB
there. In that run two of the 90 trim samples
(ff_hot, samples 2 and 15) stopped at the stage-1 start-up and ran through
in their second attempt, with KLU (`meas/bench_trim.py`).

Phase margins are the lowest of the hold points. The figures of the
right-half-plane pole below are from the CI run of commit a23c1d1. At +/-VSW the loop bench
reads the margin at the crossover above the slow right-half-plane pole that
the handover adds there (18 Hz at +VSW and 57 Hz at -VSW into 16 ohm at tt,
6.1 and 1.2 Hz at ss_cold, 3.2 and 4.3 kHz at ff_hot, and 3.3 kHz at +VSW
into 200 pF at ff_hot). The largest output at enable now occurs at ENA, where the
low gates leave their rails for the idle replica levels. Into 16 ohm, OUT follows -IN within 1% up to
0.86 V at tt, 0.71 V at ss_cold and 0.89 V at ff_hot (clip bench, same run).

The drawn core alone (`signoff run signoff/core.toml`, same run) ends in
SIGNOFF PASS: zero DRC errors and an LVS match on both cells, the handover's
switching point 0.0001 mV from VSW at worst (limit +/-0.25 mV; a matched
pair, printed near zero), and the low stage's drive at |VDS| = 0.18 V with
the gate at the far high rail at least 11.99 mA (limit 11.3 mA), the least
at ss_hot (ss, 85 C, 1.35 V, low rails 0.54 V), where the low pMOS is
weakest. Its layout is pictured in `doc/core_layout.png`.

THD+N is the transient THD over two 1 kHz cycles after 0.5 ms of settling,
with the trim code applied as a pin, plus the output noise integrated from
.noise from 20 Hz to 20 kHz at the same corner.

Each block's short benches were also run outside CI at seven crossings of
the supply, temperature, process and passive ranges. `doc/crossings.rst`
holds that table and its misses: every figure obtained is within its limit,
and the loop bench gave a margin at every hold point of every crossing, but
the clip bench at three crossings and the 10 mW THD bench at two gave no
figure, because ngspice stopped with "timestep too small".

Figures that are not met, and parts not built yet, are listed with their
reasons in `signoff/pending`, which CI prints.

## 4 Set-up and use

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, xschem,
KLayout, Icarus Verilog, OpenVAF, OpenROAD-flow-scripts under `FLOW_HOME`,
Python 3 with the packages of `requirements.txt`, and the sign-off command
`signoff`. Only a last line of SIGNOFF PASS from `signoff`
is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

The whole channel at the typical corner (calibration, unmute and a 1 kHz
tone into 32 ohm) runs with

```
make main
```

and the tests (pytest on the measurement code, then `signoff run` on each
configuration in `signoff/`) run with

```
make test
```

`make` alone builds the netlists, the sequencer image, the drawn core and
the compiled model into `build/`.

## 5 Repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells |
| `model/` | Verilog-A model of the channel and the comparator |
| `flow/` | stock OpenROAD flow configuration of the sequencer |
| `layout/` | KLayout script of the drawn output core |
| `spice/` | assembly levels |
| `rtl/` | sequencer |
| `benches/` | ngspice decks |
| `meas/` | measurement code for the benches' post scripts, the command benches (trim, model, sequencer, reset test, flow), the model sweeps and the datasheet plots |
| `tests/` | pytest tests of the measurement code, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | configurations (`hpdrv.toml` for the channel, `core.toml` for the drawn core), the locked limits copy and the pending list |
| `doc/` | datasheet, model sweeps, design review, design failures, crossings and the plots |
