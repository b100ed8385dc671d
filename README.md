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
| outstage | low (VPL/VNL) and high (VPH/VNH) common-source stages of 200 fingers each, inner Miller capacitors of 6.8 pF with 9.8 kohm lead resistors; drawn, metal sized for 75 mA |
| handover | two pairs against +VSW and -VSW, IHO = 5 uA each; drawn |
| vswitch | rppd dividers, VSW = 2/3 VLV, cut by ENA while disabled |
| fbnet | Rin, Rf and the mute switches |
| trimdac | 6-bit offset-binary current DAC, 50 nA a unit, every weight from separate unit instances |
| comparator | preamplifier, regenerative latch and SR latch |
| lsup, lsdown | level shifters between the sequencer rail and +/-VHV; lsup holds both states by active drive |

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
cells that were simulated from their schematic netlists). The extraction is
Magic's, with the parallel fingers of each device merged into one instance
(`layout/merge_parallel.py`). Every figure comes from one `.ci/run` on a
clean clone of commit f2e5b35, started on 2026-12-23 at 11:00 UTC on 8
cores with an empty HOME. Two later `.ci/run`s on clean clones, of a7508b4
(12:20 UTC, 17 min 54 s, 101 CPU-minutes) and of da3ba30 (22:02 UTC), which
change only tests, documents, row descriptions and the table generator,
gave the same value in every row; the datasheet's characteristics table is generated from the
da3ba30 run. A later checkout's own figures are those of its
`signoff run`, written to `build/signoff/hpdrv/spec/table.md`. The
datasheet (`doc/datasheet.rst`) gives the same figures with their
conditions.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| THD+N, 1 mW into 32 ohm | at most -70 dB | -89.5 dB | -90.2 dB | -89.1 dB |
| THD+N, 10 mW into 32 ohm, through the handover | at most -60 dB | -98.5 dB | -95.0 dB | -98.7 dB |
| THD+N, 1 mW into 16 ohm | at most -65 dB | -86.5 dB | -87.2 dB | -86.1 dB |
| THD+N, 10 mW into 32 ohm, stretch target | at most -80 dB | -98.5 dB | -95.0 dB | -98.7 dB |
| THD, 20 kHz, 10 mW into 32 ohm | at most -70 dB (aim -75 dB) | -68.7 dB (missed) | -65.8 dB (missed) | -72.5 dB |
| Output noise, 20 Hz to 20 kHz | at most 12 uVrms at tt | 5.97 uVrms |  |  |
| Output offset after trim, 30 samples | -2 to 2 mV | -0.60 to 0.61 mV | -0.64 to 0.69 mV | -0.72 to 0.35 mV |
| Output offset before trim, sigma of 30 samples | at most 5 mV | 0.406 mV | 0.398 mV | 0.413 mV |
| Comparator input offset, sigma of 30 samples | at most 0.4 mV | 0.175 mV | 0.131 mV | 0.252 mV |
| Bias start-up, enable to half current | at most 50 us | 0.130 us | 0.182 us | 0.091 us |
| Calibration time, EN to READY | at most 200 us | 146.2 us | 146.2 us | 146.2 us |
| Gain after calibration, 1 kHz into 32 ohm | -0.99 to -1.01 at tt, -0.98 to -1.02 | -0.99999 | -0.99997 | -0.99999 |
| Quiescent power, calibrated | at most 1.9 mW at tt | 1.171 mW |  |  |
| Largest output during the trim search | at most 25 mV | 8.27 mV | 8.39 mV | 8.38 mV |
| Largest output, EN to READY, on a 100 ns grid | at most 25 mV | 14.5 mV | 14.6 mV | 15.9 mV |
| Largest output, ENA to 30 us after DRIVE, +/-3 mV at stage 1, DRIVE with 5 ns edges, not through its level shifter | at most 25 mV | 15.5 mV | 17.5 mV | 16.1 mV |
| Phase margin, 16 ohm, OUT at 0 and +/-0.6 V | at least 55 deg | 59.6 deg | 59.6 deg | 59.2 deg |
| Phase margin, 200 pF, OUT at 0 and +/-0.6 V | at least 55 deg | 75.3 deg | 76.6 deg | 73.5 deg |
| Phase margin, 16 ohm, OUT at +/-VSW | at least 55 deg | 71.7 deg | 72.8 deg | 70.0 deg |
| Phase margin, 200 pF, OUT at +/-VSW | at least 55 deg | 75.3 deg | 76.6 deg | 73.5 deg |
| Inner loop (through CM1) phase margin, open 1 nF | at least 45 deg | 57.6 deg | 61.3 deg | 54.1 deg |
| Closed-loop 5 mV step into an open 1 nF: overshoot, ratio of successive ringing peaks | at most 25 %, at most 0.5 | 0.0002 %, 0 | 0.04 %, 0 | 0 %, 0 |
| Phase margin, high stage at 90 % of the clip level, 32 ohm | at least 55 deg | 66.8 deg | 69.1 deg | 64.4 deg |
| Phase margin, high stage at 90 % of the clip level, 16 ohm | at least 55 deg | 67.1 deg | 68.8 deg | 65.0 deg |
| Reverse current into the low rails at clipping | at most 1 mA | 0 mA | 0.001 mA | 0 mA |
| Fold-back at clipping | at most 10 mV | 3.03 mV | 3.69 mV | 2.51 mV |
| Recovery after a clip, to within 1 % of -IN | at most 20 us | 15.9 us | 19.1 us | 13.0 us |
| Ringing after a clip | at most 5 mV | 2.69 mV | 1.57 mV | 1.55 mV |
| Model against transistors, THD+N at 10 mW into 32 ohm | at most 3 dB | 0.31 dB | 0.26 dB | 0.22 dB |
| Model quiescent power | at most 1.9 mW | 1.171 mW | 0.742 mW | 1.739 mW |
| Sequencer bench, failed checks | 0 | 0 |  |  |
| Reset test, unknown outputs | 0 | 0 |  |  |
| Flow: routing violations, worst setup and hold slack (slow and fast, 5 % derate) | 0, at least 0 ns | 0, 19.6 ns, 0.126 ns |  |  |

Both figures leave out a step of a few nanoseconds at the DRIVE release.
On the simulator's own time points, with DRIVE through its level shifter,
OUT goes beyond 25 mV there at tt, ss_cold and ff_hot, so both rows are
missed in that case.

THD+N with the core extracted and with every cell from its schematic
(`signoff sim signoff/hpdrv.toml thd --corner C` with and without
`--schematic`, run on the circuit of this commit outside CI) is given below.
No deck adds node capacitance, so the difference is the extraction's own.

| Row | tt, extracted | tt, schematic | ss_cold, extracted | ss_cold, schematic |
|---|---|---|---|---|
| THD+N, 1 mW into 32 ohm | -89.472 dB | -89.472 dB | -90.152 dB | -90.151 dB |
| THD+N, 10 mW into 32 ohm | -98.547 dB | -98.540 dB | -94.998 dB | -94.983 dB |
| THD+N, 1 mW into 16 ohm | -86.463 dB | -86.463 dB | -87.181 dB | -87.180 dB |

THD at 20 kHz and 10 mW into 32 ohm misses -70 dB at tt and ss_cold. It is
in `signoff/pending` with its attempts: the handover current and the
driver's gate-node currents move it between corners, and no setting tried
meets every corner.

The drawn core alone (`signoff run signoff/core.toml`) ends in SIGNOFF
PASS: zero DRC errors and an LVS match on both cells, the handover's
switching point within 0.002 mV of VSW (limit +/-0.25 mV), the low stage's
drive at |VDS| = 0.18 V at least 12.0 mA at ss_hot (limit 11.3 mA), and the
output metal's current-density ratio 0.962 at 75 mA (`core_density`,
limit 1). Its layout is pictured in `doc/core_layout.png`.

THD+N is the transient THD over two 1 kHz cycles after 0.5 ms of settling,
with the trim code applied as a pin, plus the output noise integrated from
.noise from 20 Hz to 20 kHz at the same corner. THD at 20 kHz is the
transient THD over two cycles after 0.1 ms, with the cycle before checked
as settled.

Each block's short benches were also run outside CI at seven crossings of
the supply, temperature, process and passive ranges, without added node
capacitance. `doc/crossings.rst` holds that table and its misses.

Figures that are not met, and parts not built yet, are listed with their
reasons in `signoff/pending`, which CI prints.

### 3.1 CI time

That `.ci/run` took 18 min 4 s of wall time on 8 cores and 102 CPU-minutes
(user 6052 s plus system 76 s, as `/usr/bin/time` reports them). The spec
check of the channel took 749 s and its planted faults 299 s. The five
longest runs, from the first to the last file of each run folder, were the
clip bench at ff_hot (248 s), tt (235 s) and ss_cold (235 s) and the system
bench at ss_cold (126 s) and tt (117 s). Every trim sample ran, two at tt after a stop, one in
its second attempt and one in its fourth.

The run of da3ba30 simulated the same decks and gave the same figures, but
took 47 min 7 s of wall time and 278 CPU-minutes (user 16555 s plus system
138 s): the spec check took 2094 s and the planted faults 629 s. Its
five longest runs took 2.7 to 2.9 times as long as above: the clip bench
at tt (647 s), ss_cold (629 s) and ff_hot (627 s) and the system bench at
ss_cold (365 s) and ff_hot (343 s).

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
