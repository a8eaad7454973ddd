import os
import resource
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from medra import cosim, design, mash, measure, spice
from medra.spice import SimulationError

HIERARCHY = ["spice/vco.sp", "spice/mmd.sp", "spice/medra.sp"]
PORTS = "vdd 0 en rst ref n0 n1 n2 n3 n4 n5 icp0 icp1 icp2 icp3 b0 b1 b2 b3 pre0 pre1 div clk_out vctrl"
DIVIDER_MODEL = spice.ROOT / "benches/behavioural/divider.sv"
RESET_MODULUS = 29
PHASE_ERROR = 0.3e-9
SETTLE = 2.2e-6
TRANSISTOR_CYCLES = 10
WINDOW_CYCLES = 32
START = 6e-9
# input edge to div, from the mmd bench at typical; 0.3 degrees of lag at the crossover
DIVIDER_DELAY = 0.65e-9
# the detector and pump reach zero net charge about 35 ps from zero phase error, so smaller errors have no defined sign
SIGN_THRESHOLD = 100e-12


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def kick(plus, minus):
    """A 100 fC current kick from the bench, which starts the oscillator from its balanced state."""
    return f"ikick {plus} {minus} pulse(0 1m 0.1n 20p 20p 100p)\n"


class Bench:
    def __init__(self):
        self.corner = spice.corner()
        self.folder = self.corner["folder"]
        self.vdd = self.corner["vdd"]
        netlist = self.corner["netlist"].read_text()
        hierarchy = "".join((spice.ROOT / path).read_text() for path in HIERARCHY)
        needed = spice.used_kit_cells(hierarchy) | {"sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_buf_1", "sg13g2_buf_4"}
        extra = spice.kit_cells(needed, spice.subcircuits(netlist))
        self.cells = (f'.include "{self.corner["header"]}"\n.include "{self.corner["netlist"]}"\n'
                      f"{extra}{hierarchy}")

    def head(self, title, method="trap"):
        return f"* {title}\n{self.cells}\n.options method={method} reltol=1e-3\n"

    def static(self, name, level):
        """A static control line through a source resistance."""
        return f"v{name} {name}_drive 0 {level * self.vdd}\nr{name} {name}_drive {name} 1k\n"

    def controls(self, band=None, code=None, modulus=None, pre=0):
        text = "venable en_drive 0 {vdd}\nrenable en_drive en 1k\n"
        for name, value, width in (("b", band, 4), ("icp", code, 4), ("pre", pre, 2), ("n", modulus, 6)):
            if value is not None:
                for index, bit in enumerate(bits(value, width)):
                    text += self.static(f"{name}{index}", bit)
        return text

    @staticmethod
    def bias(*used):
        """The bias cell, with each output that no cell of the deck takes sunk into a resistor."""
        loads = {"ipump": "50k", "iladder": "55k", "ivco": "10k", "icml": "20k", "ibuf": "20k"}
        deck = "xbias vdd 0 en ipump iladder ivco icml ibuf bias\n"
        return deck + "".join(f"r{name} {name} 0 {value}\n" for name, value in loads.items() if name not in used)

    @staticmethod
    def oscillator(vctrl):
        """The oscillator with vctrl held, its kick, and div2_out into the clock-tree load."""
        return (f"vforce force 0 {vctrl}\nrforce force vctrl 10\n"
                "xvco vdd 0 en ivco ibuf vctrl b0 b1 b2 b3 outp outn clk vco\n"
                "xcore vdd 0 en clk clk_out div2_out\ncload clk_out 0 0.3p\n" + kick("xvco.p", "xvco.n"))

    def reference(self):
        """125 MHz through a kit inverter; the source runs low-going, so ref rises near 4 ns."""
        half = 0.5 / design.F_REF
        return (f"vref ref_drive 0 pulse({self.vdd} 0 {half:.6g} 40p 40p {half - 40e-12:.6g} "
                f"{1 / design.F_REF:.6g})\nrref ref_drive ref_in 100\nxref ref ref_in vdd 0 sg13g2_inv_2\n")

    def reset(self, release):
        """rst holds the divider and detector until the release; the modulator's reset_n follows it.

        reset_n is asserted at 0.5 ns rather than at time zero, because Icarus misses a level
        that an input starts with.
        """
        return (f"vreset rst_drive 0 pwl(0 {self.vdd} {release:.6g} {self.vdd} {release + 50e-12:.6g} 0)\n"
                "xreset rst_mid rst_drive vdd 0 sg13g2_inv_1\nxresetb rst rst_mid vdd 0 sg13g2_inv_1\n"
                f"vlogic reset_n 0 pwl(0 {self.vdd} 0.5n {self.vdd} 0.55n 0 {release:.6g} 0 "
                f"{release + 50e-12:.6g} {self.vdd})\n")

    # oscillator tuning at the corner

    def tuning(self, band_points, stop=16e-9):
        """Oscillator frequency for each (band, vctrl), loaded by the divider's first cell and div2_out."""
        period = 1 / 3.7e9
        deck = self.head("oscillator tuning")
        deck += "vsupply vdd 0 {vdd}\n"
        deck += self.controls(band=0)
        deck += self.static("low", 0)
        deck += self.bias("ivco", "icml", "ibuf")
        deck += self.oscillator("0.55")
        deck += "xfirst vdd 0 en icml outp outn low low modout cell_p cell_n div23_cml\n"
        deck += "xconvert vdd 0 en cell_p cell_n clock2 cml2cmos\ncclock2 clock2 0 5f\n"
        deck += ".save v(outp) v(outn)\n"
        deck += ".control\nset noaskquit\n"
        for index, (band, vctrl) in enumerate(band_points):
            for bit, level in enumerate(bits(band, 4)):
                deck += f"alter vb{bit} dc={level * self.vdd}\n"
            deck += f"alter vforce dc={vctrl}\n"
            deck += f"tran 2p {stop:.4g} 0 {period / 60:.4g}\n"
            deck += "let osc = v(outp) - v(outn)\n"
            deck += f"meas tran start{index} when osc=0 rise=20\n"
            deck += f"meas tran stop{index} when osc=0 rise=50\n"
            deck += f"let freq = 30 / (stop{index} - start{index})\n"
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
        deck += "vsupply vdd 0 {vdd}\n" + self.controls()
        deck += self.bias("iladder")
        deck += "xlf vctrl vc1 0 lf\nxprecharge vdd 0 iladder pre0 pre1 vctrl vc1 precharge\n"
        deck += ".control\nset noaskquit\n"
        for code in (1, 2, 3):
            deck += f"alter vpre0 dc={(code & 1) * self.vdd}\nalter vpre1 dc={(code >> 1) * self.vdd}\n"
            deck += f"op\necho tap{code} = $&v(vctrl)\n"
        deck += ".endc\n.end\n"
        found = spice.values(spice.run(deck, self.folder, "taps"))
        return [found[f"tap{code}"] for code in (1, 2, 3)]

    def pump(self, code, vctrl):
        deck = self.head("pump at its code")
        deck += "vsupply vdd 0 {vdd}\n" + self.controls(code=code)
        deck += "vup up_drive 0 0\nxup upb up_drive vdd 0 sg13g2_inv_1\nxupb up upb vdd 0 sg13g2_inv_1\n"
        deck += "vdn dn_drive 0 0\nxdn dnb dn_drive vdd 0 sg13g2_inv_1\nxdnb dn dnb vdd 0 sg13g2_inv_1\n"
        deck += self.bias("ipump")
        deck += f"xcp vdd 0 en up upb dn dnb ipump icp0 icp1 icp2 icp3 out cp\nvout out 0 {vctrl}\n"
        deck += ".control\nset noaskquit\n"
        for name, up, dn in (("idle", 0, 0), ("up", 1, 0), ("dn", 0, 1)):
            deck += f"alter vup dc={up * self.vdd}\nalter vdn dc={dn * self.vdd}\n"
            deck += f"op\nlet current = i(vout)\necho i_{name} = $&current\n"
        deck += ".endc\n.end\n"
        found = spice.values(spice.run(deck, self.folder, "pump"))
        # current pumped into out leaves through the holding source from its positive node
        return found["i_up"] - found["i_idle"], found["i_idle"] - found["i_dn"]

    # settling run: transistor detector, pump, filter and bias; oscillator and divider fitted

    def compile_divider(self, word, first):
        try:
            cosim.build(self.folder, models=[DIVIDER_MODEL], name="divider.vvp",
                        parameters={"divider.WORD": word, "divider.FIRST": first})
        except RuntimeError as error:
            raise SimulationError(str(error)) from None

    def settling(self, curve, code, vctrl, word, first, delay=DIVIDER_DELAY):
        """The model's first edge comes first seconds after release, as the transistor divider's does."""
        frequency = float(np.interp(vctrl, design.TUNING_POINTS, curve))
        edge = 0.5 / design.F_REF
        while edge + PHASE_ERROR - first < START:
            edge += 1 / design.F_REF
        release = edge + PHASE_ERROR - first
        stop = release + SETTLE
        self.compile_divider(word, max(1, round((first - delay) * frequency)))
        table = " ".join(f"{value:.6g}" for value in design.TUNING_POINTS)
        frequencies = " ".join(f"{value:.6g}" for value in curve)
        # gear, since the detector's flip-flops stalled trap at 1.6 us when both edges met; no oscillator is integrated here
        deck = self.head("closed loop, fitted oscillator and divider", method="gear")
        deck += "vsupply vdd 0 {vdd}\n" + self.reference() + self.reset(release)
        deck += self.controls(code=code)
        deck += self.bias("ipump", "iladder")
        deck += "xpfd vdd 0 rst ref div up upb dn dnb pfd\n"
        deck += "xcp vdd 0 en up upb dn dnb ipump icp0 icp1 icp2 icp3 vctrl cp\n"
        deck += "xlf vctrl vc1 0 lf\nxprecharge vdd 0 iladder pre0 pre1 vctrl vc1 precharge\n"
        deck += "* oscillator fitted to the lock band's tuning curve at this corner\n"
        deck += "avco vctrl vco_d oscillator\n"
        deck += (f".model oscillator d_osc(cntl_array=[{table}] freq_array=[{frequencies}] duty_cycle=0.5 "
                 "init_phase=0 rise_delay=1p fall_delay=1p)\n")
        deck += "* divider and modulator, with the divider's delay from its bench\n"
        deck += "arelease [reset_n] [rst_n_d] sense\n"
        deck += ".model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p\n"
        deck += "adivider [vco_d rst_n_d] [div_d] divider\n"
        deck += f'.model divider d_cosim simulation="ivlng" sim_args=["divider.vvp"] delay={max(delay, 1e-12):.4g}\n'
        deck += "alevel [div_d vco_d] [div_drive vco] level\n"
        deck += ".model level dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p\n"
        deck += "rdiv div_drive div_in 100\nxdiv div div_in vdd 0 sg13g2_buf_4\n"
        deck += f".ic v(vctrl)={vctrl} v(vc1)={vctrl}\n"
        deck += ".save v(vco) v(div) v(ref) v(vctrl) i(vsupply)\n"
        deck += ".control\nset noaskquit\nset filetype=binary\n"
        deck += f"tran 10p {stop:.6g} 0 100p\n"
        deck += "write settling.raw v(vco) v(div) v(ref) v(vctrl) i(vsupply)\n"
        deck += ".endc\n.end\n"
        spice.run(deck, self.folder, "settling")
        return release, stop, measure.read_raw(self.folder / "settling.raw")

    # divider's first edge after release, with its real input and a static modulus

    def first_edge(self, band, vctrl):
        period = 1 / 3.7e9
        deck = self.head("divider first edge")
        deck += "vsupply vdd 0 {vdd}\n" + self.reference() + self.reset(START)
        deck += self.controls(band=band, modulus=RESET_MODULUS)
        deck += self.bias("ivco", "icml", "ibuf")
        deck += self.oscillator(f"{vctrl:.5f}")
        deck += "xhold divider_en rst vdd 0 sg13g2_inv_1\n"
        deck += "xmmd vdd 0 divider_en icml outp outn n0 n1 n2 n3 n4 n5 div mmd\n"
        deck += "xpfd vdd 0 rst ref div up upb dn dnb pfd\n"
        deck += ".save v(rst) v(div)\n"
        deck += ".control\nset noaskquit\n"
        deck += f"tran 2p {START + 10e-9:.6g} 0 {period / 50:.4g}\n"
        deck += f"meas tran released when v(rst)={self.vdd / 2} fall=1\n"
        deck += f"meas tran first when v(div)={self.vdd / 2} rise=1\n"
        deck += "let delay = first - released\necho first_delay = $&delay\n"
        deck += ".endc\n.end\n"
        return spice.values(spice.run(deck, self.folder, "first_edge"))["first_delay"]

    # transistor run: the whole loop on transistors, started in lock

    def transistors(self, band, code, vctrl, word, frequency, first):
        edge = 0.5 / design.F_REF
        while edge - first < START:
            edge += 1 / design.F_REF
        release = edge - first
        stop = edge + (TRANSISTOR_CYCLES + 0.5) / design.F_REF
        period = 1 / frequency
        deck = self.head("closed loop on transistors")
        deck += "vsupply vdd 0 {vdd}\n" + self.reference() + self.reset(release)
        deck += self.controls(band=band, code=code)
        deck += "cload clk_out 0 0.3p\n"
        deck += f"xtop {PORTS} medra\n"
        deck += cosim.cards("div", [f"n{index}" for index in range(6)], word, vdd="vdd", vss="0",
                            reset_n="reset_n", folder=self.folder)
        deck += f".ic v(vctrl)={vctrl} v(xtop.vc1)={vctrl}\n"
        deck += kick("xtop.xvco.p", "xtop.xvco.n")
        deck += (".save v(xtop.outp) v(xtop.outn) v(clk_out) v(div) v(ref) v(vctrl) "
                 "v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) i(vsupply)\n")
        deck += ".control\nset noaskquit\nset filetype=binary\n"
        deck += f"tran 5p {stop:.6g} 0 {period / 50:.4g}\n"
        deck += ("write transistors.raw v(xtop.outp) v(xtop.outn) v(clk_out) v(div) v(ref) v(vctrl) "
                 "v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) i(vsupply)\n")
        deck += ".endc\n.end\n"
        spice.run(deck, self.folder, "transistors", minutes=80)
        return release, stop, measure.read_raw(self.folder / "transistors.raw")


def counts_and_signs(waves, vdd, release):
    """Oscillator cycles in each division cycle against the modulus the modulator set, and pump signs.

    A modulus set after divider edge k applies to the cycle from edge k + 1 to edge k + 2.
    A late divider edge must raise vctrl across that comparison, an early one lower it.
    """
    time = waves["time"]
    osc = measure.crossings(time, waves["v(xtop.outp)"] - waves["v(xtop.outn)"], 0.0)
    divider = measure.crossings(time, waves["v(div)"], vdd / 2)
    ref = measure.crossings(time, waves["v(ref)"], vdd / 2)
    divider, ref = divider[divider > release], ref[ref > release]
    if divider.size < 4:
        raise SimulationError(f"the divider gave {divider.size} edges after release")

    moduli = []
    for edge in divider:
        sample = edge + 1.5e-9
        levels = [float(np.interp(sample, time, waves[f"v(n{index})"])) for index in range(6)]
        if any(0.2 * vdd < level < 0.8 * vdd for level in levels):
            raise SimulationError(f"a modulus bit sat between the rails 1.5 ns after {edge:.4g} s")
        moduli.append(sum(1 << index for index, level in enumerate(levels) if level > vdd / 2))
    counted = [int(np.count_nonzero((osc > start) & (osc <= end))) for start, end in zip(divider[:-1], divider[1:])]
    checked = list(zip(counted[1:], moduli[:-2]))
    count_errors = sum(1 for count, modulus in checked if count != modulus)

    vctrl = waves["v(vctrl)"]
    signs, sign_errors = 0, 0
    for edge in divider:
        nearest = ref[np.argmin(np.abs(ref - edge))]
        error = edge - nearest
        if abs(error) < SIGN_THRESHOLD or abs(error) > 2e-9:
            continue
        before = float(np.interp(min(edge, nearest) - 0.3e-9, time, vctrl))
        after = float(np.interp(max(edge, nearest) + 1.5e-9, time, vctrl))
        signs += 1
        if np.sign(after - before) != np.sign(error):
            sign_errors += 1
    return osc, divider, ref, len(checked), count_errors, signs, sign_errors


def main():
    started = clock.time()
    bench = Bench()
    target = design.N_NOMINAL * design.F_REF
    target_step = design.N_STEP * design.F_REF

    # characterisation at the corner
    band, _ = bench.search_band(target)
    curve = bench.tuning([(band, vctrl) for vctrl in design.TUNING_POINTS])
    if np.any(np.diff(curve) <= 0):
        raise SimulationError(f"band {band} does not tune upwards: {curve}")
    if not curve[0] <= target_step <= curve[-1]:
        raise SimulationError(f"band {band} does not reach {target_step:.4g} Hz over the window: {curve}")
    vctrl = float(np.interp(target, curve, design.TUNING_POINTS))
    vlock = float(np.interp(target_step, curve, design.TUNING_POINTS))
    nearest = int(np.argmin(np.abs(np.subtract(design.TUNING_POINTS, vctrl))))
    kvco = float(np.gradient(curve, design.TUNING_POINTS)[nearest])

    low, mid, high = bench.taps()
    ratio = design.search_ratio()
    counts = [design.edge_count(float(np.interp(tap, design.TUNING_POINTS, curve)), ratio) for tap in (low, mid, high)]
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
    for index in range(len(design.TUNING_POINTS)):
        print(f"f_lock_band_v{index} = {curve[index]:.6e}")
    sys.stdout.flush()
    word = mash.word_from_ratio(design.N_STEP)

    # the two runs go side by side, both released to the divider's measured first edge
    first = bench.first_edge(band, vlock)
    with ThreadPoolExecutor(2) as pool:
        settling = pool.submit(bench.settling, curve, code, vctrl, word, first)
        release, stop, waves = bench.transistors(band, code, vlock, word, target_step, first)

        # transistors alone, started in lock
        osc, divider, ref, checked, count_errors, signs, sign_errors = counts_and_signs(waves, bench.vdd, release)
        time = waves["time"]
        core = measure.crossings(time, waves["v(clk_out)"], bench.vdd / 2)
        span = (ref[ref > release][1], ref[ref <= stop][-1])
        ratio = measure.period_ratio(core, osc, *span)
        power = measure.supply_power(time, waves["i(vsupply)"], bench.vdd, *span)
        print(f"first_delay_ns = {first * 1e9:.4f}")
        print(f"transistor_phase_error_ns = {(divider[0] - ref[ref > release][0]) * 1e9:.4f}")
        print(f"transistor_cycles_checked = {checked}")
        print(f"transistor_count_errors = {count_errors}")
        print(f"transistor_corrections = {signs}")
        print(f"transistor_sign_errors = {sign_errors}")
        print(f"transistor_ppm = {measure.ppm(measure.mean_frequency(osc, *span), target_step):.1f}")
        print(f"out_ratio = {ratio:.5f}")
        print(f"power_mw = {power * 1e3:.4f}")
        sys.stdout.flush()
        release, stop, waves = settling.result()
    if count_errors or sign_errors or checked < TRANSISTOR_CYCLES - 3 or signs < TRANSISTOR_CYCLES // 2:
        raise SimulationError(f"transistor run: {count_errors} count errors in {checked} cycles, "
                              f"{sign_errors} sign errors in {signs} corrections")

    # settling with the oscillator and divider fitted at this corner
    time = waves["time"]
    osc = measure.crossings(time, waves["v(vco)"], bench.vdd / 2)
    ref = measure.crossings(time, waves["v(ref)"], bench.vdd / 2)
    divider = measure.crossings(time, waves["v(div)"], bench.vdd / 2)
    ref = ref[ref <= stop]
    window = WINDOW_CYCLES / design.F_REF
    windows = [(ref[-1] - 2 * window, ref[-1] - window), (ref[-1] - window, ref[-1])]
    lock = measure.worst_ppm(osc, windows, target_step)
    first_div, first_ref = divider[divider > release], ref[ref > release]
    if first_div.size == 0 or first_ref.size == 0:
        raise SimulationError("the divider gave no edge after release in the settling run")
    title = (f"loop bench, settling run at {bench.corner['name']}\n"
             "schematic detector, pump, filter and bias; fitted oscillator and divider")
    trajectory(bench.folder, time, osc, ref, waves["v(vctrl)"], release, title)
    print(f"phase_error_ns = {(first_div[0] - first_ref[0]) * 1e9:.4f}")
    print(f"lock_ppm = {abs(lock):.3f}")
    print(f"lock_signed_ppm = {lock:.3f}")
    print(f"cpu_total_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    print(f"wall_s = {clock.time() - started:.1f}")


def trajectory(folder, time, osc, ref, vctrl, release, title=""):
    """Oscillator frequency averaged over 8 reference cycles, written as CSV and a plot."""
    rows = []
    starts = ref[ref >= release]
    for begin, end in zip(starts[:-8:8], starts[8::8]):
        middle = 0.5 * (begin + end)
        rows.append((middle - release, measure.mean_frequency(osc, begin, end), float(np.interp(middle, time, vctrl))))
    table = np.array(rows)
    np.savetxt(folder / "trajectory.csv", table, delimiter=",", header="t_s,f_hz,vctrl_v", comments="")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    target = design.N_STEP * design.F_REF
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    mask = time >= release
    top.plot((time[mask] - release) * 1e6, vctrl[mask], lw=0.6)
    top.set_ylabel("vctrl (V)")
    top.set_title(title, fontsize=8)
    bottom.plot(table[:, 0] * 1e6, 1e6 * (table[:, 1] - target) / target, marker=".", lw=0.8)
    for level in (100, -100):
        bottom.axhline(level, color="grey", lw=0.5)
    bottom.set_ylabel("error (ppm), 8-cycle mean")
    bottom.set_xlabel("time from release (us)")
    figure.tight_layout()
    figure.savefig(folder / "lock.png", dpi=80)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, OSError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
