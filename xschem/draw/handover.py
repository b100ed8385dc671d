# ============================================================================
# handover.py : device list of the handover pairs
# ============================================================================

from schematic import Sheet

s = Sheet("handover.sch : class-G handover pairs")
for net, direction in [("OUT", "in"), ("VSWP", "in"), ("VSWN", "in"), ("SPL", "io"), ("SPH", "io"), ("SNL", "io"), ("SNH", "io"), ("IB", "io"), ("ENA", "in"), ("VPH", "io"), ("VNH", "io")]:
    s.port(net, direction)

s.pmos("MB1", "IB", "IB", "VPH", "VPH", "8u", "4u", "5 uA reference diode")
s.pmos("MEN", "IB", "ENA", "VPH", "VPH", "1u", "0.45u", "power-down, shorts the reference diode")
s.pmos("MTP", "TP", "IB", "VPH", "VPH", "16u", "4u", "IHO 10 uA", ng=2)
s.pmos("MHP1", "XH", "OUT", "TP", "VPH", "80u", "1u", "deep weak inversion, 2 delta near 0.16 V", ng=4)
s.pmos("MHP2", "XL", "VSWP", "TP", "VPH", "80u", "1u", "deep weak inversion, 2 delta near 0.16 V", ng=4)
s.nmos("MKH", "XH", "BN", "VNH", "VNH", "3.2u", "8u", "4 uA bleed, dead zone, holds the off branch at DC")
s.nmos("MKL", "XL", "BN", "VNH", "VNH", "3.2u", "8u", "4 uA bleed, dead zone, holds the off branch at DC")
s.pmos("MPH", "SPH", "VNH", "XH", "VPH", "8u", "2u", "pass, off while the bleed takes the pair current, long for low leakage")
s.pmos("MPL", "SPL", "VNH", "XL", "VPH", "8u", "2u", "pass, off while the bleed takes the pair current, long for low leakage")
s.pmos("MB2", "BN", "IB", "VPH", "VPH", "8u", "4u", "5 uA into the nMOS bias diode")
s.nmos("MB3", "BN", "BN", "VNH", "VNH", "4u", "8u", "nMOS bias diode")
s.nmos("MTN", "TN", "BN", "VNH", "VNH", "8u", "8u", "IHO 10 uA", ng=2)
s.nmos("MHN1", "YH", "OUT", "TN", "VNH", "80u", "1u", "deep weak inversion, 2 delta near 0.16 V", ng=4)
s.nmos("MHN2", "YL", "VSWN", "TN", "VNH", "80u", "1u", "deep weak inversion, 2 delta near 0.16 V", ng=4)
s.pmos("MQH", "YH", "IB", "VPH", "VPH", "6.4u", "4u", "4 uA bleed, dead zone, holds the off branch at DC")
s.pmos("MQL", "YL", "IB", "VPH", "VPH", "6.4u", "4u", "4 uA bleed, dead zone, holds the off branch at DC")
s.nmos("MNH", "SNH", "VPH", "YH", "VNH", "8u", "2u", "pass, off while the bleed takes the pair current, long for low leakage")
s.nmos("MNL", "SNL", "VPH", "YL", "VNH", "8u", "2u", "pass, off while the bleed takes the pair current, long for low leakage")

s.write("handover", __file__)
