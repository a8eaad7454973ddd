import os
import resource
import sys
import time as clock

import numpy as np

from medra import cosim, design, measure, spice
from medra.spice import SimulationError

HIERARCHY = ["spice/vco.sp", "spice/mmd.sp", "spice/medra.sp"]
PORTS = "vdd 0 en rst ref n0 n1 n2 n3 n4 n5 icp0 icp1 icp2 icp3 b0 b1 b2 b3 pre0 pre1 div clk_out vctrl"
RESET_MODULUS = 29
PROBE_RELEASE = 6e-9
PHASE_ERROR = 0.3e-9
KICK = "ikick xtop.xvco.p xtop.xvco.n pulse(0 1m 0.1n 20p 20p 100p)\n"


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


class Bench:
    def __init__(self):
        self.corner = spice.corner()
        self.folder = self.corner["folder"]
        self.vdd = self.corner["vdd"]
        netlist = self.corner["netlist"].read_text()
        hierarchy = "".join((spice.ROOT / path).read_text() for path in HIERARCHY)
        extra = spice.kit_cells(spice.used_kit_cells(hierarchy), spice.subcircuits(netlist))
        self.cells = (f'.include "{self.corner["header"]}"\n.include "{self.corner["netlist"]}"\n'
                      f"{extra}{hierarchy}")

    def head(self, title):
        return f"* {title}\n{self.cells}\n.options method=trap reltol=1e-4\n"

    def static(self, name, level):
        """A static control line through a source resistance."""
        return f"v{name} {name}_drive 0 {level * self.vdd}\nr{name} {name}_drive {name} 1k\n"

    def controls(self, band, code, modulus, pre=0):
        text = "venable en_drive 0 {vdd}\nrenable en_drive en 1k\n"
        for index, bit in enumerate(bits(band, 4)):
            text += self.static(f"b{index}", bit)
        for index, bit in enumerate(bits(code, 4)):
            text += self.static(f"icp{index}", bit)
        for index, bit in enumerate(bits(pre, 2)):
            text += self.static(f"pre{index}", bit)
        if modulus is not None:
            for index, bit in enumerate(bits(modulus, 6)):
                text += self.static(f"n{index}", bit)
        return text

    # oscillator tuning at the corner

    def tuning(self, band_points, runs_ns=14):
        """Oscillator frequency for each (band, vctrl), with the divider held and the detector in reset."""
        period = 1 / 3.7e9
        deck = self.head("oscillator tuning")
        deck += "vsupply vdd 0 {vdd}\nvreset rst_drive 0 {vdd}\nrreset rst_drive rst 1k\n"
        deck += "vref ref_drive 0 0\nrref ref_drive ref 1k\n"
        deck += self.controls(0, 8, RESET_MODULUS)
        deck += "vforce force 0 0.55\nrforce force vctrl 10\n"
        deck += "cload clk_out 0 0.3p\n"
        deck += f"xtop {PORTS} medra\n"
        deck += KICK
        deck += ".control\nset noaskquit\n"
        for index, (band, vctrl) in enumerate(band_points):
            for bit, level in enumerate(bits(band, 4)):
                deck += f"alter vb{bit} dc={level * self.vdd}\n"
            deck += f"alter vforce dc={vctrl}\n"
            deck += f"tran 2p {runs_ns}n 0 {period / 60:.4g}\n"
            deck += "let osc = v(xtop.outp) - v(xtop.outn)\n"
            deck += f"meas tran start{index} when osc=0 rise=15\n"
            deck += f"meas tran stop{index} when osc=0 rise=35\n"
            deck += f"let freq = 20 / (stop{index} - start{index})\n"
            deck += f"echo f{index} = $&freq\n"
            deck += "destroy all\n"
        deck += ".endc\n.end\n"
        found = spice.values(spice.run(deck, self.folder, "tuning"))
        try:
            return [found[f"f{index}"] for index in range(len(band_points))]
        except KeyError as missing:
            raise SimulationError(f"tuning run printed no {missing}: the oscillator did not start?") from None

    def search_band(self, target):
        """Binary search on the band code against the target at mid, then the nearer neighbour."""
        measured = {}

        def frequency(band):
            if band not in measured:
                measured[band] = self.tuning([(band, design.VCTRL_MID)])[0]
            return measured[band]

        band = 0
        for bit in (8, 4, 2, 1):
            if frequency(band | bit) >= target:
                band |= bit
        neighbour = min(band + 1, 15) if frequency(band) >= target else max(band - 1, 0)
        if abs(frequency(neighbour) - target) < abs(frequency(band) - target):
            band = neighbour
        return band, measured

    # precharge taps and pump

    def taps(self):
        deck = self.head("precharge taps")
        deck += "vsupply vdd 0 {vdd}\nvenable en_drive 0 {vdd}\nrenable en_drive en 1k\n"
        deck += "vpre0 pre0_drive 0 0\nrpre0 pre0_drive pre0 1k\nvpre1 pre1_drive 0 0\nrpre1 pre1_drive pre1 1k\n"
        deck += "xbias vdd 0 en ipump iladder ivco icml ibuf bias\n"
        deck += "xlf vctrl vc1 0 lf\nxprecharge vdd 0 iladder pre0 pre1 vctrl vc1 precharge\n"
        deck += "rpump ipump 0 50k\nrvco ivco 0 10k\nrcml icml 0 20k\nrbuf ibuf 0 20k\n"
        deck += ".control\nset noaskquit\n"
        for code in (1, 2, 3):
            deck += f"alter vpre0 dc={(code & 1) * self.vdd}\nalter vpre1 dc={(code >> 1) * self.vdd}\n"
            deck += f"op\necho tap{code} = $&v(vctrl)\n"
        deck += ".endc\n.end\n"
        found = spice.values(spice.run(deck, self.folder, "taps"))
        return [found[f"tap{code}"] for code in (1, 2, 3)]

    def pump(self, code, vctrl):
        deck = self.head("pump at its code")
        deck += "vsupply vdd 0 {vdd}\nvenable en_drive 0 {vdd}\nrenable en_drive en 1k\n"
        for index, bit in enumerate(bits(code, 4)):
            deck += self.static(f"icp{index}", bit)
        deck += "vup up_drive 0 0\nxup upb up_drive vdd 0 sg13g2_inv_1\nxupb up upb vdd 0 sg13g2_inv_1\n"
        deck += "vdn dn_drive 0 0\nxdn dnb dn_drive vdd 0 sg13g2_inv_1\nxdnb dn dnb vdd 0 sg13g2_inv_1\n"
        deck += "xbias vdd 0 en ipump iladder ivco icml ibuf bias\n"
        deck += "rladder iladder 0 55k\nrvco ivco 0 10k\nrcml icml 0 20k\nrbuf ibuf 0 20k\n"
        deck += f"xcp vdd 0 en up upb dn dnb ipump icp0 icp1 icp2 icp3 out cp\nvout out 0 {vctrl}\n"
        deck += ".control\nset noaskquit\n"
        for name, up, dn in (("idle", 0, 0), ("up", 1, 0), ("dn", 0, 1)):
            deck += f"alter vup dc={up * self.vdd}\nalter vdn dc={dn * self.vdd}\n"
            deck += f"op\nlet current = i(vout)\necho i_{name} = $&current\n"
        deck += ".endc\n.end\n"
        found = spice.values(spice.run(deck, self.folder, "pump"))
        # current pumped into out leaves through the holding source from its positive node
        found["icp_up"] = found["i_up"] - found["i_idle"]
        found["icp_dn"] = found["i_idle"] - found["i_dn"]
        return found["icp_up"], found["icp_dn"]

    def reference(self):
        """125 MHz through a kit inverter, whose first rising edge comes near 4 ns."""
        half = 0.5 / design.F_REF
        return (f"vref ref_drive 0 pulse({self.vdd} 0 {half:.6g} 40p 40p {half - 40e-12:.6g} "
                f"{1 / design.F_REF:.6g})\nrref ref_drive ref_in 100\nxref ref ref_in vdd 0 sg13g2_inv_2\n")

    def first_edge(self, band, code, vctrl, release):
        """Time from the divider's release to its first output edge, and the first reference edge."""
        period = 1 / 3.7e9
        deck = self.head("divider first edge")
        deck += "vsupply vdd 0 {vdd}\n"
        deck += f"vreset rst_drive 0 pwl(0 {self.vdd} {release:.6g} {self.vdd} {release + 50e-12:.6g} 0)\n"
        deck += "xreset rst_mid rst_drive vdd 0 sg13g2_inv_1\nxresetb rst rst_mid vdd 0 sg13g2_inv_1\n"
        deck += self.reference()
        deck += self.controls(band, code, RESET_MODULUS)
        deck += f"vforce force 0 {vctrl}\nrforce force vctrl 10\n"
        deck += "cload clk_out 0 0.3p\n"
        deck += f"xtop {PORTS} medra\n"
        deck += KICK
        deck += ".control\nset noaskquit\n"
        deck += f"tran 2p {release + 12e-9:.6g} 0 {period / 60:.4g}\n"
        deck += f"meas tran released when v(rst)={self.vdd / 2} fall=1\n"
        deck += f"meas tran first when v(div)={self.vdd / 2} rise=1\n"
        deck += f"meas tran reference when v(ref)={self.vdd / 2} rise=1\n"
        deck += "let delay = first - released\necho first_delay = $&delay\necho first_reference = $&reference\n"
        deck += ".endc\n.end\n"
        found = spice.values(spice.run(deck, self.folder, "first_edge"))
        return found["first_delay"], found["first_reference"]

    # closed loop

    def closed_loop(self, band, code, vctrl, release, stop, word):
        period = 1 / (design.N_STEP * design.F_REF)
        deck = self.head("closed loop")
        deck += "vsupply vdd 0 {vdd}\n"
        # reset asserted after time zero, because the co-simulated modulator misses a level it starts with
        deck += (f"vreset rst_drive 0 pwl(0 0 0.5n 0 0.55n {self.vdd} {release:.6g} {self.vdd} "
                 f"{release + 50e-12:.6g} 0)\n")
        deck += "xreset rst_mid rst_drive vdd 0 sg13g2_inv_1\nxresetb rst rst_mid vdd 0 sg13g2_inv_1\n"
        deck += self.reference()
        deck += self.controls(band, code, None)
        deck += "cload clk_out 0 0.3p\n"
        deck += f"xtop {PORTS} medra\n"
        deck += cosim.cards("div", [f"n{index}" for index in range(6)], word, vdd="vdd", vss="0",
                            reset_n="rst_mid", folder=self.folder)
        deck += f".ic v(xtop.vctrl)={vctrl} v(xtop.xlf.vc1)={vctrl}\n"
        deck += KICK
        deck += ".control\nset noaskquit\nset filetype=binary\n"
        deck += f"tran 5p {stop:.6g} 0 {period / 50:.4g}\n"
        deck += "write loop.raw v(xtop.outp) v(xtop.outn) v(clk_out) v(div) v(ref) v(vctrl) i(vsupply)\n"
        deck += ".endc\n.end\n"
        spice.run(deck, self.folder, "loop", minutes=int(os.environ.get("MEDRA_LOOP_MINUTES", 55)))
        return measure.read_raw(self.folder / "loop.raw")


def main():
    started = clock.time()
    bench = Bench()
    target = design.N_NOMINAL * design.F_REF

    band, at_mid = bench.search_band(target)
    curve = bench.tuning([(band, vctrl) for vctrl in design.TUNING_POINTS])
    if np.any(np.diff(curve) <= 0):
        raise SimulationError(f"band {band} does not tune upwards: {curve}")
    if not curve[0] <= target <= curve[-1]:
        raise SimulationError(f"band {band} does not reach {target:.4g} Hz over the window: {curve}")
    vctrl = float(np.interp(target, curve, design.TUNING_POINTS))
    kvco = float(np.gradient(curve, design.TUNING_POINTS)[int(np.argmin(np.abs(np.subtract(design.TUNING_POINTS, vctrl))))])

    low, mid, high = bench.taps()
    counts = [design.edge_count(float(np.interp(tap, design.TUNING_POINTS, curve))) for tap in (low, high)]
    code = design.pump_code(*counts)
    if code is None:
        raise SimulationError(f"calibration failed: counts {counts} against G0 {design.gain_target()}")
    icp_up, icp_dn = bench.pump(code, vctrl)

    print(f"band = {band}")
    print(f"vctrl_preset = {vctrl:.5f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.4f}")
    print(f"tap_low = {low:.5f}")
    print(f"tap_mid = {mid:.5f}")
    print(f"tap_high = {high:.5f}")
    print(f"pump_code = {code}")
    print(f"icp_up_ua = {icp_up * 1e6:.4f}")
    print(f"icp_dn_ua = {icp_dn * 1e6:.4f}")
    for index, vpoint in enumerate(design.TUNING_POINTS):
        print(f"f_lock_band_v{index} = {curve[index]:.6e}")
    sys.stdout.flush()

    # release so that the divider's first edge lands 0.3 ns after a reference edge
    reference = 1 / design.F_REF
    delay, first_reference = bench.first_edge(band, code, vctrl, PROBE_RELEASE)
    edge = first_reference
    while edge + PHASE_ERROR - delay < PROBE_RELEASE:
        edge += reference
    release = edge + PHASE_ERROR - delay
    print(f"first_delay_ns = {delay * 1e9:.4f}")
    settle_ns = float(os.environ.get("MEDRA_LOOP_NS", 2200))
    stop = release + settle_ns * 1e-9
    word = round(design.N_STEP * 2 ** 24)
    waves = bench.closed_loop(band, code, vctrl, release, stop, word)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    time = waves["time"]
    osc = measure.crossings(time, waves["v(xtop.outp)"] - waves["v(xtop.outn)"], 0.0)
    core = measure.crossings(time, waves["v(clk_out)"], bench.vdd / 2)
    divider = measure.crossings(time, waves["v(div)"], bench.vdd / 2)
    ref = measure.crossings(time, waves["v(ref)"], bench.vdd / 2)
    ref = ref[ref <= stop]
    window = 32 * reference
    last = ref[-1]
    windows = [(last - 2 * window, last - window), (last - window, last)]
    lock = measure.worst_ppm(osc, windows, design.N_STEP * design.F_REF)
    ratio = measure.period_ratio(core, osc, *windows[1])
    power = measure.supply_power(time, waves["i(vsupply)"], bench.vdd, *windows[1])
    first_div = divider[divider > release]
    first_ref = ref[ref > release]
    if first_div.size == 0 or first_ref.size == 0:
        raise SimulationError("the divider gave no edge after release")

    trajectory(bench.folder, time, osc, ref, waves["v(vctrl)"], release)
    print(f"phase_error_ns = {(first_div[0] - first_ref[0]) * 1e9:.4f}")
    print(f"lock_ppm = {abs(lock):.3f}")
    print(f"lock_signed_ppm = {lock:.3f}")
    print(f"out_ratio = {ratio:.5f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"cpu_loop_s = {cpu:.1f}")
    print(f"wall_s = {clock.time() - started:.1f}")


def trajectory(folder, time, osc, ref, vctrl, release):
    """Oscillator frequency averaged over 8 reference cycles, written as CSV and a plot."""
    rows = []
    starts = ref[ref >= release]
    for begin, end in zip(starts[:-8:8], starts[8::8]):
        try:
            rows.append((0.5 * (begin + end) - release, measure.mean_frequency(osc, begin, end),
                         float(np.interp(0.5 * (begin + end), time, vctrl))))
        except measure.MeasureError:
            continue
    table = np.array(rows)
    np.savetxt(folder / "trajectory.csv", table, delimiter=",", header="t_s,f_hz,vctrl_v", comments="")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    mask = time >= release
    top.plot((time[mask] - release) * 1e6, vctrl[mask], lw=0.8)
    top.set_ylabel("vctrl (V)")
    target = design.N_STEP * design.F_REF
    bottom.plot(table[:, 0] * 1e6, 1e6 * (table[:, 1] - target) / target, marker=".", lw=0.8)
    bottom.axhline(100, color="grey", lw=0.5)
    bottom.axhline(-100, color="grey", lw=0.5)
    bottom.set_ylabel("error (ppm), 8-cycle mean")
    bottom.set_xlabel("time from release (us)")
    figure.tight_layout()
    figure.savefig(folder / "lock.png", dpi=80)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
