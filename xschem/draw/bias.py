# ============================================================================
# bias.py : device list of the bias reference
# ============================================================================

from schematic import Sheet

s = Sheet("bias.sch : beta-multiplier bias and trim DAC reference")
for net, direction in [("ENA", "in"), ("ENA_B", "in"), ("IB_S1", "out"), ("IB_DRV", "out"),
                       ("IB_HO", "out"), ("IB_CMP", "out"), ("IB_DAC", "out"),
                       ("VPH", "io"), ("VNH", "io"), ("AGND", "io")]:
    s.port(net, direction)

s.group("Beta multiplier core")
s.nmos("MN1", "NG", "NG", "VNH", "VNH", "80u", "1u", "weak inversion at 5 uA", ng=8)
s.nmos("MN2", "PG", "NG", "NR", "VNH", "80u", "1u", "K = 8 copies of MN1", ng=8, m=8)
s.res("RB", "NR", "VNH", "VNH", "2u", "100u", "sets 5 uA, n UT ln8 / RB")
s.pmos("MP1", "PG", "PG", "VPH", "VPH", "10u", "4u", "long L for mirror matching")
s.pmos("MP2", "NG", "PG", "VPH", "VPH", "10u", "4u", "matches MP1")

s.group("Start-up")
s.pmos("MS0", "SA", "ENA_B", "VPH", "VPH", "1u", "0.45u", "switch, no current while off")
s.pmos("MS1", "NG", "SU", "SA", "VPH", "1u", "4u", "weak kick into NG")
s.pmos("MS2", "SU", "PG", "VPH", "VPH", "1u", "4u", "0.5 uA sense, lifts SU")
s.nmos("MS3", "SU", "ENA_B", "VNH", "VNH", "1u", "0.45u", "arms start-up while off")

s.group("Power-down")
s.pmos("MPD1", "PG", "ENA", "VPH", "VPH", "1u", "0.45u", "switch")
s.pmos("MPD2", "PZ", "ENA", "VPH", "VPH", "1u", "0.45u", "switch")
s.nmos("MND1", "NG", "ENA_B", "VNH", "VNH", "1u", "0.45u", "switch")
s.nmos("MND2", "NB", "ENA_B", "VNH", "VNH", "1u", "0.45u", "switch")
s.nmos("MND3", "CY", "ENA_B", "VNH", "VNH", "1u", "0.45u", "switch")

s.group("Output mirrors")
s.pmos("MP3", "NB", "PG", "VPH", "VPH", "10u", "4u", "5 uA into NB")
s.nmos("MN3", "NB", "NB", "VNH", "VNH", "6u", "4u", "24 um2, strong inversion")
s.nmos("MO1", "IB_S1", "NB", "VNH", "VNH", "6u", "4u", "matches MN3")
s.nmos("MO2", "IB_DRV", "NB", "VNH", "VNH", "6u", "4u", "matches MN3")
s.nmos("MO3", "IB_HO", "NB", "VNH", "VNH", "6u", "4u", "matches MN3")
s.nmos("MO4", "IB_CMP", "NB", "VNH", "VNH", "6u", "4u", "matches MN3")

s.group("VGS / R branch")
s.pmos("MP4", "CY", "PG", "VPH", "VPH", "2u", "4u", "1 uA bias of MN4")
s.nmos("MN4", "CY", "CX", "VNH", "VNH", "10u", "1u", "VGS reference")
s.nmos("MN5", "PZ", "CY", "CX", "VNH", "2u", "1u", "follower into R2")
s.res("R2", "CX", "VNH", "VNH", "1u", "1160u", "VGS / R2 = 2 uA")
s.pmos("MP5", "PZ", "PZ", "VPH", "VPH", "4u", "4u", "collects VGS / R2")

s.group("Trim DAC reference, 0.8 uA sourced")
s.pmos("MP6", "IB_DAC", "PG", "VPH", "VPH", "1u", "6.7u", "PTAT share, set for flat LSB")
s.pmos("MP7", "IB_DAC", "PZ", "VPH", "VPH", "1u", "4.34u", "VGS / R share, set for flat LSB")

s.write("bias", __file__)
