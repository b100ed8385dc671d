# ============================================================================
# comparator.py : device list of the offset comparator
# ============================================================================

from schematic import Sheet

s = Sheet("comparator.sch : offset comparator with preamplifier and latch")
for net, direction in [("INP", "in"), ("INM", "in"), ("CLK", "in"), ("CLK_B", "in"), ("EN", "in"),
                       ("EN_B", "in"), ("IB", "io"), ("Q", "out"), ("QB", "out"),
                       ("VPH", "io"), ("VNH", "io")]:
    s.port(net, direction)

s.group("Bias and power-down")
s.pmos("MB0", "BS", "EN_B", "VPH", "VPH", "4u", "0.45u", "switch, opens IB while off")
s.pmos("MB1", "IB", "IB", "BS", "VPH", "10u", "2u", "takes 5 uA from IB")
s.pmos("MT0", "TS", "EN_B", "VPH", "VPH", "8u", "0.45u", "switch, twice MB0")
s.pmos("MT1", "TAIL", "IB", "TS", "VPH", "10u", "2u", "10 uA tail", m=2)

s.group("Preamplifier")
s.pmos("MI1", "OM", "INP", "TAIL", "VPH", "560u", "3.5u", "1960 um2, weak inversion", ng=56)
s.pmos("MI2", "OP", "INM", "TAIL", "VPH", "560u", "3.5u", "matches MI1", ng=56)
s.res("RL1", "OM", "VNH", "VNH", "1u", "845u", "220 kohm, gain 20")
s.res("RL2", "OP", "VNH", "VNH", "1u", "845u", "matches RL1")

s.group("Regenerative latch")
s.nmos("ML0", "LT", "CLK", "VNH", "VNH", "4u", "0.45u", "latch tail")
s.nmos("ML1", "X1", "OP", "LT", "VNH", "16u", "4u", "64 um2, offset over preamp gain")
s.nmos("ML2", "X2", "OM", "LT", "VNH", "16u", "4u", "matches ML1")
s.nmos("ML3", "Y1", "Y2", "X1", "VNH", "2u", "0.45u", "regeneration")
s.nmos("ML4", "Y2", "Y1", "X2", "VNH", "2u", "0.45u", "regeneration")
s.pmos("ML5", "Y1", "Y2", "VPH", "VPH", "2u", "0.45u", "regeneration")
s.pmos("ML6", "Y2", "Y1", "VPH", "VPH", "2u", "0.45u", "regeneration")
s.pmos("MR1", "Y1", "CLK", "VPH", "VPH", "1u", "0.45u", "reset")
s.pmos("MR2", "Y2", "CLK", "VPH", "VPH", "1u", "0.45u", "reset")
s.pmos("MR3", "X1", "CLK", "VPH", "VPH", "1u", "0.45u", "reset")
s.pmos("MR4", "X2", "CLK", "VPH", "VPH", "1u", "0.45u", "reset")

s.group("Buffers")
s.pmos("MV1", "S", "Y1", "VPH", "VPH", "2u", "0.45u", "equal load on Y1 and Y2")
s.nmos("MV2", "S", "Y1", "VNH", "VNH", "1u", "0.45u", "equal load on Y1 and Y2")
s.pmos("MV3", "R", "Y2", "VPH", "VPH", "2u", "0.45u", "equal load on Y1 and Y2")
s.nmos("MV4", "R", "Y2", "VNH", "VNH", "1u", "0.45u", "equal load on Y1 and Y2")

s.group("Set-reset latch")
s.pmos("MQ1", "QP1", "R", "VPH", "VPH", "2u", "0.45u", "NOR, series pMOS")
s.pmos("MQ2", "QP2", "QB", "QP1", "VPH", "2u", "0.45u", "NOR, series pMOS")
s.pmos("MQ3", "Q", "EN_B", "QP2", "VPH", "2u", "0.45u", "NOR, series pMOS")
s.nmos("MQ4", "Q", "R", "VNH", "VNH", "1u", "0.45u", "NOR, minimum")
s.nmos("MQ5", "Q", "QB", "VNH", "VNH", "1u", "0.45u", "NOR, minimum")
s.nmos("MQ6", "Q", "EN_B", "VNH", "VNH", "1u", "0.45u", "clears Q while off")
s.pmos("MQ7", "QP3", "S", "VPH", "VPH", "2u", "0.45u", "NOR, series pMOS")
s.pmos("MQ8", "QB", "Q", "QP3", "VPH", "2u", "0.45u", "NOR, series pMOS")
s.nmos("MQ9", "QB", "S", "VNH", "VNH", "1u", "0.45u", "NOR, minimum")
s.nmos("MQ10", "QB", "Q", "VNH", "VNH", "1u", "0.45u", "NOR, minimum")

s.write("comparator", __file__)
