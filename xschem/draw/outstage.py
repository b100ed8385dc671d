# ============================================================================
# outstage.py : device list of the output stages
# ============================================================================

from schematic import Sheet

s = Sheet("outstage.sch : low and high output stages")
for net, direction in [("GPL", "in"), ("GPH", "in"), ("GNL", "in"), ("GNH", "in"), ("OUT", "io"), ("ISU", "out"), ("ISD", "out"), ("VPH", "io"), ("VNH", "io"), ("VPL", "io"), ("VNL", "io")]:
    s.port(net, direction)

s.pmos("MPL", "OUT", "GPL", "VPL", "VPH", "1160u", "0.45u", "11.3 mA at VDS = 0.18 V slow and hot, low rails", ng=58)
s.pmos("MPH", "OUT", "GPH", "VPH", "VPH", "600u", "0.45u", "40 mA at VDS = 0.75 V, slow and cold", ng=30)
s.nmos("MNL", "OUT", "GNL", "VNL", "VNH", "270u", "0.45u", "11.3 mA at VDS = 0.18 V slow and hot, low rails", ng=18)
s.nmos("MNH", "OUT", "GNH", "VNH", "VNH", "180u", "0.45u", "40 mA at VDS = 0.75 V slow and cold, with margin", ng=12)
s.pmos("MRPL", "ISU", "GPL", "VPL", "VPH", "5.8u", "0.45u", "replica, 1/200 of the low pMOS")
s.pmos("MRPH", "ISU", "GPH", "VPH", "VPH", "3u", "0.45u", "replica, 1/200 of the high pMOS")
s.nmos("MRNL", "ISD", "GNL", "VNL", "VNH", "1.35u", "0.45u", "replica, 1/200 of the low nMOS")
s.nmos("MRNH", "ISD", "GNH", "VNH", "VNH", "0.9u", "0.45u", "replica, 1/200 of the high nMOS")
s.pmos("MKU", "VNH", "VNL", "ISU", "VPH", "20u", "0.45u", "holds the sense node below VPL at full load")
s.nmos("MKD", "VPH", "VPL", "ISD", "VNH", "20u", "0.45u", "holds the sense node above VNL at full load")
s.res("RZPL", "GPL", "ZPL", "VNH", "1u", "1.7u", "nulling resistor 0.5 kohm")
s.res("RZPH", "GPH", "ZPH", "VNH", "1u", "1.7u", "nulling resistor 0.5 kohm")
s.res("RZNL", "GNL", "ZNL", "VNH", "1u", "1.7u", "nulling resistor 0.5 kohm")
s.res("RZNH", "GNH", "ZNH", "VNH", "1u", "1.7u", "nulling resistor 0.5 kohm")
s.cap("CPL", "ZPL", "OUT", "36.5u", "36.5u", "inner Miller 2.0 pF")
s.cap("CPH", "ZPH", "OUT", "36.5u", "36.5u", "inner Miller 2.0 pF")
s.cap("CNL", "ZNL", "OUT", "36.5u", "36.5u", "inner Miller 2.0 pF")
s.cap("CNH", "ZNH", "OUT", "36.5u", "36.5u", "inner Miller 2.0 pF")

s.write("outstage", __file__)
