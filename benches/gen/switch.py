#============================================================================
# switch.py  types out benches/switch.sp
#============================================================================
import sys

from deck import transient


BOOT = [0.3 + 0.1 * k for k in range(13)]
RESET = [0.76, 0.78, 0.80, 0.82, 0.84]
TG = [0.4, 0.5, 0.6, 0.7, 0.8]
# off-state terminals: input switch and disabled unit against the input range,
# reset switch against the output swing
OFF = [("boot", "orcgain_swboot", 1.5, 0.8), ("boot", "orcgain_swboot", 0.3, 0.8),
       ("reset", "orcgain_swreset", 0.8, 1.2), ("reset", "orcgain_swreset", 0.8, 0.4),
       ("tg", "orcgain_swtg", 0.8, 1.5), ("tg", "orcgain_swtg", 0.8, 0.3)]
# the reset switch's middle rests on V_CMO while it is open
TIE = {"reset": " vcmo"}


def tag(v):
    return "%03d" % round(v * 100)


def nest(fn, items):
    expr = items[0]
    for item in items[1:]:
        expr = "%s(%s, %s)" % (fn, expr, item)
    return expr


def main():
    out = []
    w = out.append
    w("orcgain switch: on-resistance of the three switch leaves")
    w("*" + "=" * 76)
    w("* switch.sp  on-resistance of the three switch leaves")
    w("*" + "=" * 76)
    w("* Typed out by benches/gen/switch.py." )
    w("")
    w("*----------------------------------------------------------------------------")
    w("* Supply and switch drive")
    w("*----------------------------------------------------------------------------")
    w("vdd      vdd   0  {vdd}")
    w("vvcmo    vcmo  0  0.8")
    w("* off 100 ns from a discharged bootstrap, on 2.3 us, off 250 ns, on 250 ns")
    w("von      ons   0  pwl(0 0 100n 0 101n {vdd} 2400n {vdd} 2401n 0 2650n 0 2651n {vdd})")
    w("vonb     onbs  0  pwl(0 {vdd} 100n {vdd} 101n 0 2400n 0 2401n {vdd} 2650n {vdd} 2651n 0)")
    w("ron      ons   on   100")
    w("ronb     onbs  onb  100")
    w("")
    w("*----------------------------------------------------------------------------")
    w("* One switch per level, 10 mV across it")
    w("*----------------------------------------------------------------------------")
    groups = (("boot", "orcgain_swboot", BOOT), ("reset", "orcgain_swreset", RESET), ("tg", "orcgain_swtg", TG))
    for kind, cell, levels in groups:
        w("* %s" % cell)
        for v in levels:
            t = kind + tag(v)
            w("va_%-9s a_%-9s 0          %.2f" % (t, t, v))
            w("vb_%-9s b_%-9s a_%-9s 10m" % (t, t, t))
            w("x%-11s vdd 0 a_%-9s b_%-9s on onb%s %s" % (t, t, t, TIE.get(kind, ""), cell))
        w("")
    w("*----------------------------------------------------------------------------")
    w("* Switches held open, terminals at the ends of their ranges")
    w("*----------------------------------------------------------------------------")
    w("* Bodies on the rails keep every junction reverse biased, so only leakage flows.")
    for kind, cell, a_level, b_level in OFF:
        t = "off%s%s%s" % (kind, tag(a_level), tag(b_level))
        w("va_%-14s a_%-14s 0 %.2f" % (t, t, a_level))
        w("vb_%-14s b_%-14s 0 %.2f" % (t, t, b_level))
        w("x%-16s vdd 0 a_%-14s b_%-14s 0 vdd%s %s" % (t, t, t, TIE.get(kind, ""), cell))
    w("")
    w(".ic " + " ".join("v(xboot%s.boost)=0" % tag(v) for v in BOOT[:5]))
    w(".ic " + " ".join("v(xboot%s.boost)=0" % tag(v) for v in BOOT[5:]))
    w("")
    w("* Trapezoidal integration rings from step to step in the 10 mV branch currents")
    w("* and reads them up to 40% off, so Gear is used.")
    w(".option method=gear")
    w("")
    names = ["i(vb_%s%s)" % (kind, tag(v)) for kind, _, levels in groups for v in levels]
    names += ["i(vb_off%s%s%s)" % (kind, tag(a), tag(b)) for kind, _, a, b in OFF]
    out.extend(transient(names, "0.5n", "2900n", "switch.txt"))
    open(sys.argv[1], "w").write("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
