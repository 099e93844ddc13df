#============================================================================
# ota.py  folded-cascode OTA device table
#============================================================================
from schematic import NMOS, NMOS_LVT, PMOS, Sheet


def build():
    sheet = Sheet("orcgain_ota", "folded-cascode OTA with cascode bias")
    for kind, net in (("iopin", "vdd"), ("iopin", "vss"), ("ipin", "inp"), ("ipin", "inn"),
                      ("opin", "outp"), ("opin", "outn"), ("ipin", "ctrl"), ("ipin", "ibias"),
                      ("opin", "vbp"), ("opin", "vbpc"), ("opin", "vbnc")):
        sheet.port(kind, net)

    sheet.group("Folding sources and PMOS bias")
    sheet.mos("MPSP", PMOS, "foldp", "vbp", "vdd", "vdd", 341.6, 1,
              "folding source 14 x MPB, 140 uA, pfet_01v8 for its output resistance", fingers=28)
    sheet.mos("MPSN", PMOS, "foldn", "vbp", "vdd", "vdd", 341.6, 1,
              "Vdsat 0.13 V at ss_hot, Vds - Vdsat 31 mV at ss_cold (ota_op)", fingers=28)
    sheet.mos("MPB", PMOS, "pdiode", "vbp", "vdd", "vdd", 24.4, 1,
              "vbp diode, 1/14 of MPSP", fingers=2)
    sheet.mos("MPB2", PMOS, "vbnc", "vbpc", "vdd", "vdd", 0.75, 1.2,
              "1.5 x MPBC into MNBC; on vbpc, not vbp, so vbnc needs no vbp to start")

    sheet.group("PMOS cascodes")
    sheet.mos("MPCP", PMOS, "outp", "vbpc", "foldp", "vdd", 90, 0.5,
              "cascode, 80 uA, Vds - Vdsat 79 mV with the output at 1.2 V, ss_hot (ota_op)", fingers=8)
    sheet.mos("MPCN", PMOS, "outn", "vbpc", "foldn", "vdd", 90, 0.5,
              "L = 0.5 keeps the folding-node pole far above the loop crossover", fingers=8)
    sheet.mos("MPBX", PMOS, "vbp", "vbpc", "pdiode", "vdd", 11.25, 0.5,
              "cascode on MPB at the density of MPCP, so MPB sees the Vds of MPSP")
    sheet.mos("MPBC", PMOS, "vbpc", "vbpc", "vdd", "vdd", 0.5, 1.2,
              "vbpc diode, long so MPSP keeps 79 mV above Vdsat at ss_hot (ota_op)")

    sheet.group("NMOS cascodes and bias branches")
    sheet.mos("MNCP", NMOS, "outp", "vbnc", "sinkp", "vss", 56, 1,
              "cascode, 80 uA, Vds - Vdsat 71 mV with the output at 0.4 V, ss_hot (ota_op)", fingers=8)
    sheet.mos("MNCN", NMOS, "outn", "vbnc", "sinkn", "vss", 56, 1,
              "same size as the sink, replica MQ6 is 1/8 of it", fingers=8)
    sheet.mos("MB1", NMOS_LVT, "mirror", "ibias", "vss", "vss", 8, 1,
              "vbp branch, same size as MR", fingers=2)
    sheet.mos("MB1C", NMOS_LVT, "vbp", "vbnc", "mirror", "vss", 8, 0.5,
              "holds MB1 near the tail's Vds at every supply, so MPSP and MT track", fingers=2)
    sheet.mos("MB2", NMOS_LVT, "vbpc", "ibias", "vss", "vss", 2, 1,
              "vbpc branch, about 2.5 uA")

    sheet.group("Sinks on the common-mode control")
    sheet.mos("MNSP", NMOS, "sinkp", "ctrl", "vss", "vss", 56, 1,
              "current sink on ctrl, 80 uA, Vdsat 0.13 V at ss_hot", fingers=8)
    sheet.mos("MNSN", NMOS, "sinkn", "ctrl", "vss", "vss", 56, 1,
              "replica MQ7 is 1/8 of it, so V_bcm follows its Vgs", fingers=8)
    sheet.mos("MNBC", NMOS, "vbnc", "vbnc", "vss", "vss", 0.5, 1.87,
              "vbnc diode, long so MNSP keeps 72 mV above Vdsat at ss_hot (ota_op)")

    sheet.group("Input pair, reference and tail")
    sheet.mos("MIP", NMOS_LVT, "foldn", "inp", "tail", "vss", 30, 0.5,
              "input pair, moderate inversion, gm 1.06 mS at tt, 0.95 mS at ss_hot (ota_op)", fingers=4)
    sheet.mos("MIN", NMOS_LVT, "foldp", "inn", "tail", "vss", 30, 0.5,
              "input pair, Vgs 0.67 V at ss_cold leaves the tail in saturation", fingers=4)
    sheet.mos("MR", NMOS_LVT, "ibias", "ibias", "vss", "vss", 8, 1,
              "reference diode nfet_01v8_lvt W=8 L=1 on ibias, 10 uA, gate at 0.55 to 0.61 V (ota_op, four corners)", fingers=2)
    sheet.mos("MT", NMOS_LVT, "tail", "ibias", "vss", "vss", 96, 1,
              "tail 12 x MR, so each sink carries 8 x MB1 as the replica assumes", fingers=24)
    return [sheet]
