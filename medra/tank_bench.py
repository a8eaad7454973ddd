import re
import sys

import numpy as np

from medra import measure, spice
from medra.measure import MeasureError
from medra.spice import SimulationError

FREQUENCY = 3.7e9
WINDOW = (0.25, 0.85)
TUNE_POINTS = [round(WINDOW[0] + 0.05 * index, 2) for index in range(13)]
BANDS = 16
TANK_PORTS = ["vss", "vtune", "b0", "b1", "b2", "b3", "b0b", "b1b", "b2b", "b3b", "p", "n"]
OSCILLATOR = ["spice/vco_core.sp", "spice/coil.sp", "spice/vco_buf.sp", "spice/vco.sp", "spice/lf.sp"]

# common-mode run: mid band and mid window, as in the vco_tuning bench's settling point
MIDDLE_BAND = 8
MIDDLE_TUNE = 0.55
OSCILLATOR_STEP = 4.5e-12
OSCILLATOR_STOP = 16e-9
AVERAGE_FROM = 10e-9
STEPS_PER_CYCLE = 50


# netlist

def logical_lines(text):
    """Lines of a SPICE text with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if "$" in raw else raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise SimulationError("netlist starts with a continuation line")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def tank_body(text):
    """(port names, body lines) of the tank subcircuit in a netlist."""
    lines = logical_lines(text)
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == "tank":
            ports = [word.lower() for word in words[2:] if "=" not in word]
            if len(ports) != len(TANK_PORTS):
                raise SimulationError(f"tank has {len(ports)} ports, not {len(TANK_PORTS)}: {' '.join(ports)}")
            body = []
            for inner in lines[index + 1:]:
                if inner.split()[0].lower() == ".ends":
                    return ports, body
                body.append(inner)
            raise SimulationError("the tank subcircuit has no .ends")
    raise SimulationError("the netlist holds no tank subcircuit")


def instance(line):
    """(name, nodes, model, parameters) of an instance line; parameters may be written 'w = 2u'."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    positional = []
    for word in words:
        if "=" in word:
            break
        positional.append(word)
    parameters = words[len(positional):]
    return positional[0], [node.lower() for node in positional[1:-1]], positional[-1], parameters


def view(netlist_text):
    """'schematic' when the netlist's tank has the drawn schematic's lines, else 'extracted'."""
    schematic = tank_body((spice.ROOT / "spice/tank.sp").read_text())
    return "schematic" if tank_body(netlist_text) == schematic else "extracted"


# common mode

def common_mode(time, p, n, start):
    """Mean of (p + n)/2 over the whole oscillation periods that follow start, from rising crossings of p - n."""
    time, p, n = (np.asarray(vector, dtype=float) for vector in (time, p, n))
    if not (time.shape == p.shape == n.shape) or time.ndim != 1:
        raise MeasureError("time, p and n must be equal vectors")
    edges = measure.crossings(time, p - n, 0.0, "rise")
    edges = edges[edges >= start]
    if edges.size < 3:
        raise MeasureError(f"fewer than two whole periods after {start:.4g} s")
    first, last = edges[0], edges[-1]
    period = (last - first) / (edges.size - 1)
    inside = (time > first) & (time < last)
    steps = np.diff(time[(time >= first - period) & (time <= last)])
    if steps.max() > period / STEPS_PER_CYCLE * (1 + 1e-6):
        raise MeasureError(f"time step {steps.max():.3g} s is longer than a {STEPS_PER_CYCLE}th of the "
                           f"{period:.3g} s period")
    middle = (p + n) / 2
    grid = np.concatenate([[first], time[inside], [last]])
    values = np.interp(grid, time, middle)
    return float(np.trapezoid(values, grid) / (last - first)), 1 / period


def oscillator_deck(corner, includes, band=MIDDLE_BAND, tune=MIDDLE_TUNE, stop=OSCILLATOR_STOP,
                    step=OSCILLATOR_STEP):
    levels = [0.0 if band >> bit & 1 else corner["vdd"] for bit in range(4)]
    return f"""tank common mode
{includes}
vsupply vdd 0 {corner["vdd"]}
vauxiliary aux 0 {corner["vdd"]}

* bias mirror
xreference bias_ref bias_ref aux aux sg13_lv_pmos w=4u l=1u ng=1
xrreference bias_ref 0 0 rppd w=0.5u l=117u
xmirror_vco ivco bias_ref aux aux sg13_lv_pmos w=20u l=1u ng=5
xmirror_buf ibuf bias_ref aux aux sg13_lv_pmos w=8u l=1u ng=2

* control drivers
venable enable_n 0 0
xenable en enable_n aux 0 sg13g2_inv_1
vband0 band0_n 0 {levels[0]}
vband1 band1_n 0 {levels[1]}
vband2 band2_n 0 {levels[2]}
vband3 band3_n 0 {levels[3]}
xband0 b0 band0_n aux 0 sg13g2_inv_1
xband1 b1 band1_n aux 0 sg13g2_inv_1
xband2 b2 band2_n aux 0 sg13g2_inv_1
xband3 b3 band3_n aux 0 sg13g2_inv_1
* 10 kohm
vtune tune_source 0 {tune}
xrtune tune_source vtune 0 rppd w=0.5u l=19u
xfilter vtune vc1 0 lf

xvco vdd 0 en ivco ibuf vtune b0 b1 b2 b3 outp outn clk vco

* start-up kick
ikick xvco.p xvco.n pulse(0 1m 0.1n 20p 20p 100p)

* div23_cml clock inputs
ilatch aux latch_gate 100u
xlatch_diode latch_gate latch_gate 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
xlatch_tail1 latch_tail1 latch_gate 0 0 sg13_lv_nmos w=10u l=0.5u ng=5
xlatch_tail2 latch_tail2 latch_gate 0 0 sg13_lv_nmos w=10u l=0.5u ng=5
xclock1p latch1p outp latch_tail1 0 sg13_lv_nmos w=6u l=0.13u ng=2
xclock1n latch1n outn latch_tail1 0 sg13_lv_nmos w=6u l=0.13u ng=2
xclock2p latch2p outn latch_tail2 0 sg13_lv_nmos w=6u l=0.13u ng=2
xclock2n latch2n outp latch_tail2 0 sg13_lv_nmos w=6u l=0.13u ng=2
xload1p aux latch1p 0 rppd w=2u l=3u
xload1n aux latch1n 0 rppd w=2u l=3u
xload2p aux latch2p 0 rppd w=2u l=3u
xload2n aux latch2n 0 rppd w=2u l=3u

* div2_out clock input
xtspc1 tspc1 clk aux aux sg13_lv_pmos w=2u l=0.13u ng=1
xtspc2 tspc2 clk 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xtspc3 tspc3 clk 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
cwclk clk 0 5f

* KLU gives the same common mode in less CPU
.options klu
.save v(xvco.p) v(xvco.n)

.control
set num_threads=1
option method=trap
tran {step:.4g} {stop:.4g} 0 {step:.4g}
write oscillator.raw v(xvco.p) v(xvco.n)
.endc
.end
"""


def oscillator_includes(corner, netlist_text):
    hierarchy = "".join((spice.ROOT / path).read_text() for path in OSCILLATOR)
    needed = spice.used_kit_cells(hierarchy) | {"sg13g2_inv_1"}
    extra = spice.kit_cells(needed, spice.subcircuits(netlist_text))
    return (f'.include "{corner["header"]}"\n.include "{corner["netlist"]}"\n{extra}'
            + "".join(f'.include "{spice.ROOT / path}"\n' for path in OSCILLATOR))


def tank_common_mode(corner):
    """(common mode in V, oscillation frequency in Hz) of the running oscillator at the corner."""
    folder = corner["folder"] / "common_mode"
    folder.mkdir(parents=True, exist_ok=True)
    includes = oscillator_includes(corner, corner["netlist"].read_text())
    spice.run(oscillator_deck(corner, includes), folder, "oscillator", minutes=20)
    try:
        waves = measure.read_raw(folder / "oscillator.raw")
        return common_mode(waves["time"], waves["v(xvco.p)"], waves["v(xvco.n)"], AVERAGE_FROM)
    except (MeasureError, KeyError) as error:
        raise SimulationError(f"common mode: {error}") from None


# capacitance

def capacitance_deck(corner, includes, common):
    points = " ".join(f"{tune:.2f}" for tune in TUNE_POINTS)
    bands = " ".join(f"{band:02d}" for band in range(BANDS))
    return f"""tank capacitance
{includes}
vsupply vdd 0 {corner["vdd"]}

* band bits from the kit's inverters, as the logic drives them, and their complements from vco.sp's gates
vband0 band0_n 0 0
vband1 band1_n 0 0
vband2 band2_n 0 0
vband3 band3_n 0 0
xband0 b0 band0_n vdd 0 sg13g2_inv_1
xband1 b1 band1_n vdd 0 sg13g2_inv_1
xband2 b2 band2_n vdd 0 sg13g2_inv_1
xband3 b3 band3_n vdd 0 sg13g2_inv_1
xcomplement0 b0b band0_n vdd vdd 0 sg13g2_and2_2
xcomplement1 b1b band1_n vdd vdd 0 sg13g2_and2_2
xcomplement2 b2b band2_n vdd vdd 0 sg13g2_and2_2
xcomplement3 b3b band3_n vdd vdd 0 sg13g2_and2_2

* 10 kohm
vtune tune_source 0 {WINDOW[0]}
xrtune tune_source vtune 0 rppd w=0.5u l=19u

* differential port at the tank common mode
vp p 0 dc {common:.6f} ac 0.5
vn n 0 dc {common:.6f} ac 0.5 180

xtank 0 vtune b0 b1 b2 b3 b0b b1b b2b b3b p n tank

.control
set num_threads=1
set numdgt=9
op
let supply = v(vdd)
set supply_level = "$&supply"
destroy all

foreach band {bands}
  let code = $band
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8)
  let level0 = $supply_level*(1 - bit0)
  let level1 = $supply_level*(1 - bit1)
  let level2 = $supply_level*(1 - bit2)
  let level3 = $supply_level*(1 - bit3)
  alter vband0 dc = $&level0
  alter vband1 dc = $&level1
  alter vband2 dc = $&level2
  alter vband3 dc = $&level3
  destroy all

  set k = 0
  foreach tune {points}
    alter vtune dc = $tune
    ac lin 1 {FREQUENCY:.6g} {FREQUENCY:.6g}
    let admittance = -i(vp)
    let c_b{{$band}}_t{{$k}} = imag(admittance)/(2*pi*{FREQUENCY:.6g})
    let g_b{{$band}}_t{{$k}} = real(admittance)
    print c_b{{$band}}_t{{$k}}
    print g_b{{$band}}_t{{$k}}
    destroy all
    let k = $k + 1
    set k = "$&k"
  end
end
.endc
.end
"""


def read_capacitance(log_path):
    """(C, G) as arrays [band][point] in F and S from the capacitance run's log."""
    found = spice.read_log(log_path)
    capacitance = np.full((BANDS, len(TUNE_POINTS)), np.nan)
    conductance = np.full_like(capacitance, np.nan)
    missing = []
    for band in range(BANDS):
        for point in range(len(TUNE_POINTS)):
            for table, prefix in ((capacitance, "c"), (conductance, "g")):
                name = f"{prefix}_b{band:02d}_t{point}"
                if name in found:
                    table[band, point] = found[name]
                else:
                    missing.append(name)
    if missing:
        raise SimulationError(f"{log_path}: no {', '.join(missing[:4])}" + (" and more" if len(missing) > 4 else ""))
    if not np.all(capacitance > 0) or not np.all(conductance > 0):
        raise SimulationError(f"{log_path}: a capacitance or conductance is not positive")
    return capacitance, conductance


# overlap

def band_spans(capacitance):
    """(least, greatest) capacitance of each band over the window."""
    capacitance = np.asarray(capacitance, dtype=float)
    return [(float(row.min()), float(row.max())) for row in capacitance]


def band_overlap(spans):
    """(least overlap of adjacent bands as a fraction of the wider one, lower band of that pair)."""
    if len(spans) < 2:
        raise MeasureError("two or more bands are needed")
    for band, (low, high) in enumerate(spans):
        if not high > low:
            raise MeasureError(f"band {band} has no width: {low:.4g} to {high:.4g}")
    least, pair = None, None
    for band, ((low_a, high_a), (low_b, high_b)) in enumerate(zip(spans[:-1], spans[1:])):
        wider = max(high_a - low_a, high_b - low_b)
        shared = max(0.0, min(high_a, high_b) - max(low_a, low_b))
        if least is None or shared / wider < least:
            least, pair = shared / wider, band
    return least, pair


def main():
    try:
        corner = spice.corner()
        netlist = corner["netlist"].read_text()
        common, frequency = tank_common_mode(corner)
        print(f"common_mode_v = {common:.6f}")
        print(f"oscillator_ghz = {frequency / 1e9:.6f}")

        folder = corner["folder"] / "capacitance"
        folder.mkdir(parents=True, exist_ok=True)
        cells = spice.kit_cells({"sg13g2_inv_1", "sg13g2_and2_2"}, spice.subcircuits(netlist))
        includes = f'.include "{corner["header"]}"\n.include "{corner["netlist"]}"\n{cells}'
        spice.run(capacitance_deck(corner, includes, common), folder, "capacitance", minutes=15)
        capacitance, conductance = read_capacitance(folder / "capacitance.log")
        least, pair = band_overlap(band_spans(capacitance))
    except (SimulationError, MeasureError, OSError) as error:
        print(f"tank: {error}", file=sys.stderr)
        return 1

    quality = 2 * np.pi * FREQUENCY * capacitance / conductance
    print(f"band_overlap = {least:.5f}")
    print(f"least_overlap_band = {pair}")
    print(f"q_min = {quality.min():.3f}")
    for band in range(BANDS):
        print(f"c_b{band:02d}_0v25_ff = {capacitance[band, 0] * 1e15:.3f}")
        print(f"c_b{band:02d}_0v85_ff = {capacitance[band, -1] * 1e15:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
