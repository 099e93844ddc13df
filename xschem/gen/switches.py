#============================================================================
# switches.py  reset, bootstrapped and V_CMO switch device tables
#============================================================================
from schematic import NMOS, NMOS_LVT, PMOS, PMOS_LVT, Sheet


def switch_sheet(name, description):
    sheet = Sheet(name, description)
    for kind, net in (("iopin", "vdd"), ("iopin", "vss"), ("iopin", "a"), ("iopin", "b"),
                      ("ipin", "on"), ("ipin", "onb")):
        sheet.port(kind, net)
    return sheet


def reset():
    sheet = switch_sheet("orcgain_swreset", "reset switch, LVT transmission gate")
    sheet.mos("Mn", NMOS_LVT, "b", "on", "a", "vss", 22, 0.15,
              "with Mp, Ron 351 ohm at 0.84 V, ss_cold (switch bench)")
    sheet.mos("Mp", PMOS_LVT, "b", "onb", "a", "vdd", 80, 0.35,
              "3.6 times Mn so the two channel charges cancel near tt")
    return sheet


def transmission_gate():
    sheet = switch_sheet("orcgain_swtg", "transmission gate to V_CMO")
    sheet.mos("Mn", NMOS_LVT, "b", "on", "a", "vss", 3, 0.15,
              "with Mp, Ron 4.8 kohm at 0.8 V, ss_cold (switch bench)")
    sheet.mos("Mp", PMOS, "b", "onb", "a", "vdd", 3, 0.35,
              "not LVT: held off by vdd alone, an LVT leaks 44 nA at ff, 85 C, 1.62 V")
    return sheet


def bootstrapped():
    sheet = switch_sheet("orcgain_swboot", "bootstrapped switch")
    sheet.group("Switch")
    sheet.mos("Mn", NMOS_LVT, "b", "gate", "a", "vss", 1, 0.15,
              "Vgs near vdd, Ron 1.16 kohm worst at ss_hot (switch bench)")
    sheet.mos("Mp", PMOS, "b", "onb", "a", "vdd", 4, 0.35,
              "helps above 1.2 V, where body effect weakens Mn; not LVT, for leakage, so 4 um wide")
    sheet.group("Bootstrap")
    sheet.cap("Cboot", "boost", "base", 8, 8, "gate reaches 95% of a + vdd at ss_cold")
    sheet.mos("Mbase", NMOS, "base", "onb", "vss", "vss", 0.42, 0.15,
              "recharges the capacitor in 100 ns")
    sheet.mos("Mcharge", PMOS, "boost", "gate", "vdd", "boost", 0.42, 0.25,
              "well on boost, L 0.25 for pA leakage at ff, 85 C")
    sheet.mos("Mtrack", NMOS_LVT, "a", "gate", "base", "vss", 0.84, 0.15,
              "carries the gate charge from a")
    sheet.mos("Mlift", PMOS, "gate", "pass", "boost", "boost", 1, 0.25,
              "gate rise under 1 ns, L 0.25 for leakage")
    sheet.mos("Mhold", NMOS, "pass", "gate", "base", "vss", 0.42, 0.15,
              "keeps Mlift at Vgs = -vdd")
    sheet.mos("Mstart", NMOS, "pass", "on", "base", "vss", 0.42, 0.15,
              "starts Mlift")
    sheet.mos("Mblock", PMOS, "pass", "on", "vdd", "vdd", 0.42, 0.25,
              "keeps Mlift off, L 0.25 for leakage")
    sheet.mos("Mshield", NMOS, "gate", "vdd", "stack", "vss", 0.84, 0.15,
              "caps Mdrop's Vds at vdd - Vth")
    sheet.mos("Mdrop", NMOS, "stack", "onb", "vss", "vss", 0.84, 0.15,
              "gate fall under 1 ns")
    return sheet


def build():
    return [reset(), transmission_gate(), bootstrapped()]
