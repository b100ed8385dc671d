# ============================================================================
# stage1.py : device list of the input stage
# ============================================================================

from schematic import Sheet

s = Sheet("stage1.sch : folded-cascode input stage")
for net, direction in [("INN", "in"), ("INP", "in"), ("OUT", "out"), ("IB", "io"), ("ENA", "in"), ("VPH", "io"), ("VNH", "io")]:
    s.port(net, direction)

s.pmos("MB1", "IB", "IB", "VPH", "VPH", "8u", "4u", "5 uA reference diode, L = 4 um for matching")
s.pmos("MEN", "IB", "ENA", "VPH", "VPH", "1u", "0.45u", "power-down, shorts the reference diode")
s.pmos("MT", "TAIL", "IB", "VPH", "VPH", "32u", "4u", "tail 20 uA, 4 x reference", ng=4)
s.pmos("M1A", "FA", "INN", "TAIL", "VPH", "600u", "2.5u", "1500 um2 for flicker and offset, weak inversion for gm1", ng=40)
s.pmos("M1B", "FB", "INP", "TAIL", "VPH", "600u", "2.5u", "1500 um2 for flicker and offset, weak inversion for gm1", ng=40)
s.nmos("MSA", "FA", "BN", "VNH", "VNH", "12u", "30u", "sink 15 uA, 360 um2, low gm for noise")
s.nmos("MSB", "FB", "BN", "VNH", "VNH", "12u", "30u", "sink 15 uA, 360 um2, low gm for noise")
s.nmos("MCA", "XA", "CN", "FA", "VNH", "10u", "1u", "cascode 5 uA")
s.nmos("MCB", "OUT", "CN", "FB", "VNH", "10u", "1u", "cascode 5 uA")
s.pmos("MLA", "XA", "XA", "VPH", "VPH", "16u", "16u", "mirror 5 uA, 256 um2, low gm for noise")
s.pmos("MLB", "OUT", "XA", "VPH", "VPH", "16u", "16u", "mirror 5 uA, 256 um2, low gm for noise")
s.pmos("MB2", "BN", "IB", "VPH", "VPH", "4u", "4u", "2.5 uA into the sink diode")
s.nmos("MB3", "BN", "BN", "VNH", "VNH", "2u", "30u", "sink diode, 1/6 of a sink")
s.pmos("MB4", "CN", "IB", "VPH", "VPH", "4u", "4u", "2.5 uA into the cascode diode")
s.nmos("MB5", "CN", "CN", "VNH", "VNH", "1u", "20u", "cascode bias, VGS sets sink VDS near 0.8 V")

s.write("stage1", __file__)
