# essgdrive

essgdrive is a class-G headphone driver channel for a portable audio codec on
IHP SG13G2. It is an inverting amplifier with a gain of -1 around a
three-stage operational amplifier, driving 16 ohm and 32 ohm loads from a low
rail pair of +/-0.6 V and a high pair of +/-1.5 V. A smooth handover (one
class-AB control ahead of a low and a high common-source output stage, with a
differential pair per polarity steering its current between the two stages'
gates around +/-0.40 V) keeps THD+N low through the change of rails. At
enable, a SystemVerilog sequencer mutes the input, starts the bias and the
amplifier with the output devices held off, releases them 72 cycles later
through its DRIVE output, trims the output offset with a 6-bit current DAC
and an offset comparator, then unmutes. A rail guard turns a low output
device off once OUT comes within about 35 mV of its low rail, so a clipped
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

The leaf cells below are xschem schematics in `xschem/`. The sheets of the
larger cells are drawn from the device lists in `xschem/draw/`
(`make schematics`), and say so.

| Cell | Function |
|---|---|
| bias | self-starting beta multiplier, 5 uA outputs, PTAT plus VGS/R reference for the DAC |
| stage1 | pMOS-input folded cascode, 1500 um2 input devices |
| driver | second stage with the class-AB minimum selector ahead of the low/high split, output hold-off until DRIVE with V1 held at an idle replica, rail guard of the low gates |
| outstage | low (VPL/VNL) and high (VPH/VNH) common-source stages, inner Miller capacitors; drawn |
| handover | two pairs against +VSW and -VSW, IHO = 10 uA each; drawn |
| vswitch | rppd dividers, VSW = 2/3 VLV, cut by ENA while disabled |
| fbnet | Rin, Rf and the mute switches |
| trimdac | 6-bit offset-binary current DAC, 50 nA a unit, every weight from separate unit instances |
| comparator | preamplifier, regenerative latch and SR latch |
| lsup, lsdown | level shifters between the sequencer rail and +/-VHV |

The assembly is `spice/amp.spice`, `spice/channel.spice` and
`spice/hpdrv.spice`. The layout script `layout/core.py` writes
`build/layout/outstage.gds`, `build/layout/handover.gds` and the picture
`doc/core_layout.png`. The sequencer is `rtl/sequencer.sv`, which the system
bench runs in ngspice through d_cosim and Icarus Verilog.

## 3 Results

The table gives the figures of the first transistor cut. All come from the
schematic netlists, in the `signoff run signoff/hpdrv.toml` of `.ci/run` on a
clean clone on 2026-12-21, at the corners of the limits file (tt: 1.5 V,
27 C; ss_cold: 1.35 V, -40 C; ff_hot: 1.65 V, 85 C). Rows with 30 samples
are mismatch runs with fixed seeds. A later checkout's own figures are those
of its `signoff run`, written to `build/signoff/hpdrv/spec/table.md`.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| THD+N, 1 mW into 32 ohm | at most -70 dB | -89.5 dB | -86.5 dB | -87.7 dB | thd |
| THD+N, 10 mW into 32 ohm, through the handover | at most -60 dB | -90.3 dB | -78.6 dB | -80.2 dB | thd |
| THD+N, 1 mW into 16 ohm | at most -65 dB | -86.7 dB | -86.1 dB | -84.7 dB | thd |
| THD+N, 10 mW into 32 ohm, stretch | at most -80 dB | -90.3 dB | -78.6 dB (missed) | -80.2 dB | thd |
| Output noise, 20 Hz to 20 kHz | at most 12 uVrms at tt | 5.78 uVrms | 5.28 uVrms | 6.97 uVrms | noise, thd |
| Offset after trim, 30 samples | -2 to +2 mV | -0.45 to +0.36 mV | -0.33 to +0.56 mV | -0.53 to +0.49 mV | trim |
| Offset before trim, sigma of 30 | at most 5 mV | 0.38 mV | 0.37 mV | 0.48 mV | trim |
| Comparator offset, sigma of 30 | at most 0.4 mV | 0.163 mV | 0.139 mV | 0.206 mV | comparator |
| Enable to calibrated output | at most 200 us | 146.2 us | 146.2 us | 146.2 us | system |
| Gain at 1 kHz into 32 ohm | -1.01 to -0.99 (tt), -1.02 to -0.98 | -0.999998 | -0.999995 | -0.999977 | system |
| Quiescent power | at most 1.9 mW at tt | 0.986 mW | 0.621 mW | 1.462 mW | system |
| Phase margin, 16 ohm, OUT at 0 and +/-0.6 V | at least 55 deg | 60.6 deg | 61.5 deg | 58.9 deg | loop |
| Phase margin, 200 pF, OUT at 0 and +/-0.6 V | at least 55 deg | 71.8 deg | 73.8 deg | 70.4 deg | loop |
| Bias start-up, enable to half current | at most 50 us | 0.069 us | 0.133 us | 0.039 us | startup |
| Largest output during the trim search, tone on IN | at most 25 mV | 8.4 mV | 8.4 mV | 5.3 mV | system |
| Largest output from EN to READY, tone on IN | at most 25 mV | 661 mV (missed) | 785 mV (missed) | 550 mV (missed) | system |

Phase margins are the lowest of the three hold points. The loop bench also
gives the current of the conducting output pair at each hold point, 0.25 to
0.59 mA over the corners with the 200 pF load at +/-0.6 V. The noise shares
at tt are 51% from the input pair, 20% from the resistors, 16% from the
stage-1 sinks, 5% from the trim DAC and 9% from the rest. The last two rows
are the project's own: a tone already playing when EN rises must not reach
the load during the search, and the output must not step at enable. The
step at enable is still open.

THD+N is the transient THD over two 1 kHz cycles after 0.5 ms of settling,
with the trim code applied as a pin, plus the output noise integrated from
.noise from 20 Hz to 20 kHz at the same corner.

Figures that are not met, and parts not built yet, are listed with their
reasons in `signoff/pending`, which CI prints.

## 4 Set-up and use

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, xschem,
Icarus Verilog, Python 3 with the packages of `requirements.txt`, and the
sign-off command `signoff`. Only a last line of SIGNOFF PASS from `signoff`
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

`make` alone builds the sheets, the netlists and the sequencer image into
`build/`.

## 5 Repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells, `xschem/draw/` device lists of the drawn sheets |
| `spice/` | assembly levels |
| `rtl/` | sequencer |
| `benches/` | ngspice decks |
| `meas/` | measurement code for the benches' post scripts |
| `tests/` | pytest tests of the measurement code |
| `signoff/` | configuration, the locked limits copy and the pending list |
| `doc/` | design review and design failures |
