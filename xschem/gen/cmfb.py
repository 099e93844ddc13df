#============================================================================
# cmfb.py  switched-capacitor CMFB device table
#============================================================================
from schematic import NMOS, NMOS_LVT, PMOS, PMOS_LVT, Sheet


def build():
    sheet = Sheet("orcgain_cmfb", "switched-capacitor CMFB with replica bias")
    for kind, net in (("iopin", "vdd"), ("iopin", "vss"), ("ipin", "outp"), ("ipin", "outn"),
                      ("opin", "ctrl"), ("ipin", "vcmo"), ("ipin", "vbp"), ("ipin", "vbpc"),
                      ("ipin", "vbnc"), ("ipin", "c1"), ("ipin", "c1b"), ("ipin", "c2"), ("ipin", "c2b"),
                      ("ipin", "hold"), ("ipin", "holdb")):
        sheet.port(kind, net)

    sheet.group("Replica of one folded branch at 1/8")
    sheet.mos("MQ5", PMOS, "replica", "vbp", "vdd", "vdd", 24.4, 1,
              "on the OTA's vbp, same fingers as MPB, so it carries MPSP / 14 with MPSP's errors", fingers=2)
    sheet.mos("MQ5C", PMOS, "vbcm", "vbpc", "replica", "vdd", 11.25, 0.5,
              "at the density of MPCP, so MQ5 sees the Vds of MPSP")
    sheet.mos("MQ6", NMOS, "vbcm", "vbnc", "rsink", "vss", 7, 1,
              "one finger of MNCP, 1/8")
    sheet.mos("MQ7", NMOS, "rsink", "vbcm", "vss", "vss", 7, 1,
              "one finger of MNSP, 1/8, its gate is V_bcm")

    sheet.group("Fixed and switched capacitors")
    sheet.cap("CCP", "ctrl", "outp", 12.2, 12.2,
              "Cc 300 fF, so charge left on ctrl moves the output common mode little")
    sheet.cap("CCN", "ctrl", "outn", 12.2, 12.2,
              "bottom plate on the output, away from ctrl")
    sheet.cap("CSP", "cs_ctrlp", "cs_outp", 8.6, 8.6,
              "Cs 150 fF")
    sheet.cap("CSN", "cs_ctrln", "cs_outn", 8.6, 8.6,
              "bottom plate on the output side")

    sheet.group("Sampling, precharge and preset switches")
    sheet.mos("MN1P", NMOS_LVT, "outp", "c1", "cs_outp", "vss", 1.5, 0.15,
              "output-side gate, at most 8.3 kohm from 0.3 to 1.3 V at ss_cold (switch sweep)")
    sheet.mos("MP1P", PMOS_LVT, "outp", "c1b", "cs_outp", "vdd", 4, 0.35,
              "")
    sheet.mos("MN2P", NMOS_LVT, "ctrl", "c1", "cs_ctrlp", "vss", 1.26, 0.15,
              "ctrl-side gate, 4.8 kohm at 0.72 V and 8.1 kohm at 0.76 V, ss_cold (switch sweep)")
    sheet.mos("MP2P", PMOS_LVT, "ctrl", "c1b", "cs_ctrlp", "vdd", 1.26, 0.35,
              "")
    sheet.mos("MND2P", NMOS_LVT, "ctrl", "c1b", "ctrl", "vss", 0.63, 0.15,
              "half-size dummies take back the channel charge of the gate on ctrl")
    sheet.mos("MPD2P", PMOS_LVT, "ctrl", "c1", "ctrl", "vdd", 0.63, 0.35,
              "")
    sheet.mos("MN3P", NMOS_LVT, "vcmo", "c2", "cs_outp", "vss", 1.5, 0.15,
              "")
    sheet.mos("MP3P", PMOS_LVT, "vcmo", "c2b", "cs_outp", "vdd", 4, 0.35,
              "")
    sheet.mos("MN4P", NMOS_LVT, "vbcm", "c2", "cs_ctrlp", "vss", 1.26, 0.15,
              "ctrl-side gate on the Cs plate that carries charge to ctrl")
    sheet.mos("MP4P", PMOS_LVT, "vbcm", "c2b", "cs_ctrlp", "vdd", 1.26, 0.35,
              "")
    sheet.mos("MND4P", NMOS_LVT, "cs_ctrlp", "c2b", "cs_ctrlp", "vss", 0.63, 0.15,
              "dummies on the Cs plate, the side whose charge reaches ctrl")
    sheet.mos("MPD4P", PMOS_LVT, "cs_ctrlp", "c2", "cs_ctrlp", "vdd", 0.63, 0.35,
              "")
    sheet.mos("MN1N", NMOS_LVT, "outn", "c1", "cs_outn", "vss", 1.5, 0.15,
              "")
    sheet.mos("MP1N", PMOS_LVT, "outn", "c1b", "cs_outn", "vdd", 4, 0.35,
              "")
    sheet.mos("MN2N", NMOS_LVT, "ctrl", "c1", "cs_ctrln", "vss", 1.26, 0.15,
              "")
    sheet.mos("MP2N", PMOS_LVT, "ctrl", "c1b", "cs_ctrln", "vdd", 1.26, 0.35,
              "")
    sheet.mos("MND2N", NMOS_LVT, "ctrl", "c1b", "ctrl", "vss", 0.63, 0.15,
              "")
    sheet.mos("MPD2N", PMOS_LVT, "ctrl", "c1", "ctrl", "vdd", 0.63, 0.35,
              "")
    sheet.mos("MN3N", NMOS_LVT, "vcmo", "c2", "cs_outn", "vss", 1.5, 0.15,
              "")
    sheet.mos("MP3N", PMOS_LVT, "vcmo", "c2b", "cs_outn", "vdd", 4, 0.35,
              "")
    sheet.mos("MN4N", NMOS_LVT, "vbcm", "c2", "cs_ctrln", "vss", 1.26, 0.15,
              "")
    sheet.mos("MP4N", PMOS_LVT, "vbcm", "c2b", "cs_ctrln", "vdd", 1.26, 0.35,
              "")
    sheet.mos("MND4N", NMOS_LVT, "cs_ctrln", "c2b", "cs_ctrln", "vss", 0.63, 0.15,
              "")
    sheet.mos("MPD4N", PMOS_LVT, "cs_ctrln", "c2", "cs_ctrln", "vdd", 0.63, 0.35,
              "")
    sheet.mos("MN5P", NMOS_LVT, "outp", "hold", "vcmo", "vss", 1.5, 0.15,
              "preset, output to vcmo while hold is high")
    sheet.mos("MP5P", PMOS_LVT, "outp", "holdb", "vcmo", "vdd", 4, 0.35,
              "")
    sheet.mos("MN5N", NMOS_LVT, "outn", "hold", "vcmo", "vss", 1.5, 0.15,
              "")
    sheet.mos("MP5N", PMOS_LVT, "outn", "holdb", "vcmo", "vdd", 4, 0.35,
              "")
    sheet.mos("MN6", NMOS_LVT, "ctrl", "hold", "vbcm", "vss", 1.26, 0.15,
              "preset, ctrl to V_bcm while hold is high")
    sheet.mos("MP6", PMOS_LVT, "ctrl", "holdb", "vbcm", "vdd", 1.26, 0.35,
              "")
    sheet.mos("MND6", NMOS_LVT, "ctrl", "holdb", "ctrl", "vss", 0.63, 0.15,
              "dummies on ctrl for the release of hold")
    sheet.mos("MPD6", PMOS_LVT, "ctrl", "hold", "ctrl", "vdd", 0.63, 0.35,
              "")
    return [sheet]
