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

The table gives the figures of the `signoff run signoff/hpdrv.toml` in
`.ci/run` on a clean clone on 2026-12-22, at the corners of the limits file
(tt: 1.5 V, 27 C; ss_cold: 1.35 V, -40 C; ff_hot: 1.65 V, 85 C). Every
channel bench simulates the output core (outstage and handover) from its
extracted layout and the other blocks from their schematics; the last column
says which. Rows with 30 samples are mismatch runs with fixed seeds. A later
checkout's own figures are those of its `signoff run`, written to
`build/signoff/hpdrv/spec/table.md`.

@@TABLE@@

The drawn core alone (`signoff run signoff/core.toml`, same CI run) passes
DRC and LVS on both cells. Its rows are the handover's switching point
against VSW (@@HO@@) and the low stage's drive at |VDS| = 0.18 V, gate at the
far high rail (@@DRIVE@@), judged also at ss_hot (ss, 85 C, 1.35 V, low
rails 0.54 V), where the low pMOS is weakest.

THD+N is the transient THD over two 1 kHz cycles after 0.5 ms of settling,
with the trim code applied as a pin, plus the output noise integrated from
.noise from 20 Hz to 20 kHz at the same corner. The phase margins at +/-VSW
are read at the crossover above the slow right-half-plane pole that the
handover adds there, whose frequency the loop bench prints.

Each block's short benches were also run outside CI at seven crossings of
the supply, temperature, process and passive ranges; `doc/crossings.rst`
holds that table and its misses.

Figures that are not met, and parts not built yet, are listed with their
reasons in `signoff/pending`, which CI prints.

## 4 Set-up and use

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, xschem,
KLayout, Icarus Verilog, Python 3 with the packages of `requirements.txt`, and the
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
| `layout/` | KLayout script of the drawn output core |
| `spice/` | assembly levels |
| `rtl/` | sequencer |
| `benches/` | ngspice decks |
| `meas/` | measurement code for the benches' post scripts |
| `tests/` | pytest tests of the measurement code |
| `signoff/` | configurations (`hpdrv.toml` for the channel, `core.toml` for the drawn core), the locked limits copy and the pending list |
| `doc/` | design review, design failures, crossings and the core layout picture |
