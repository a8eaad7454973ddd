import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from medra import spice, tank_bench
from medra.measure import MeasureError
from medra.spice import SimulationError
from medra.tank_bench import FREQUENCY, TUNE_POINTS

# Virtual ground 30 dB down at the drain/source node, as in "Performance Evaluation of CMOS Varactors
# for Wireless RF Applications", section 2, equation (3): Yin = Y11 + K*Y12 with K = V2/V1.
VIRTUAL_GROUND_DB = 30
K = 10 ** (-VIRTUAL_GROUND_DB / 20)
MODEL = "sg13_lv_nmos"


# netlist

def varactor_lines(netlist_text):
    """The devices of the varactor on p, with gate, drain/source and bulk renamed gate, ds and bulk.

    Every sg13_lv_nmos of the tank whose gate is on p and whose drain and source are both on vtune is
    taken, so that a drawn varactor split into fingers or units comes whole. Capacitors between p and
    vtune come with it, since in the drawn cell only the varactor's own wiring couples those nets.
    """
    ports, body = tank_bench.tank_body(netlist_text)
    names = dict(zip(tank_bench.TANK_PORTS, ports))
    gate, ds, bulk = names["p"], names["vtune"], names["vss"]
    rename = {gate: "gate", ds: "ds", bulk: "bulk"}

    devices, coupling = [], []
    for line in body:
        if line.startswith("."):
            continue
        name, nodes, model, parameters = tank_bench.instance(line)
        kind = name[0].lower()
        if kind in "xm" and model.lower() == MODEL and len(nodes) == 4:
            drain, gate_node, source, body_node = nodes
            if gate_node == gate and drain == ds and source == ds:
                if body_node != bulk:
                    raise SimulationError(f"varactor device {name} has its bulk on {body_node}, not {bulk}")
                devices.append(" ".join([name, "ds", "gate", "ds", "bulk", model] + parameters))
        elif kind == "c":
            words = line.split()
            ends = [node.lower() for node in words[1:3]]
            if sorted(ends) == sorted([gate, ds]):
                coupling.append(" ".join([name] + [rename[node] for node in ends] + words[3:]))
    if not devices:
        raise SimulationError(f"no {MODEL} in the tank has its gate on {gate} and drain and source on {ds}")
    return devices + coupling


# two-port

def deck(includes, lines, common):
    points = " ".join(f"{tune:.2f}" for tune in TUNE_POINTS)
    unit = "\n".join(lines)
    return f"""varactor two-port
{includes}
.subckt varactor_unit gate ds bulk
{unit}
.ends

* port 1 driven
vgate_one gate_one 0 dc {common:.6f} ac 1
vds_one ds_one 0 dc {TUNE_POINTS[0]} ac 0
xone gate_one ds_one 0 varactor_unit

* port 2 driven
vgate_two gate_two 0 dc {common:.6f} ac 0
vds_two ds_two 0 dc {TUNE_POINTS[0]} ac 1
xtwo gate_two ds_two 0 varactor_unit

.control
set num_threads=1
set numdgt=9
set k = 0
foreach tune {points}
  alter vds_one dc = $tune
  alter vds_two dc = $tune
  ac lin 1 {FREQUENCY:.6g} {FREQUENCY:.6g}
  let y11 = -i(vgate_one)
  let y12 = -i(vgate_two)
  let y11_re_t{{$k}} = real(y11)
  let y11_im_t{{$k}} = imag(y11)
  let y12_re_t{{$k}} = real(y12)
  let y12_im_t{{$k}} = imag(y12)
  print y11_re_t{{$k}}
  print y11_im_t{{$k}}
  print y12_re_t{{$k}}
  print y12_im_t{{$k}}
  destroy all
  let k = $k + 1
  set k = "$&k"
end
.endc
.end
"""


def read_admittance(log_path, points=len(TUNE_POINTS)):
    """(Y11, Y12) as complex arrays over the tuning points, from the two-port run's log."""
    found = spice.read_log(log_path)
    names = [f"{pair}_{part}_t{point}" for point in range(points) for pair in ("y11", "y12") for part in ("re", "im")]
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{log_path}: no {', '.join(missing[:4])}" + (" and more" if len(missing) > 4 else ""))
    y11 = np.array([complex(found[f"y11_re_t{point}"], found[f"y11_im_t{point}"]) for point in range(points)])
    y12 = np.array([complex(found[f"y12_re_t{point}"], found[f"y12_im_t{point}"]) for point in range(points)])
    return y11, y12


def input_admittance(y11, y12, k=None):
    """Yin at port 1: Y11 with an ideal short at port 2, or Y11 + k*Y12 with port 2 at k times port 1."""
    y11 = np.asarray(y11, dtype=complex)
    return y11 if k is None else y11 + k * np.asarray(y12, dtype=complex)


def capacitance_and_quality(admittance, frequency=FREQUENCY):
    """C = Im(Y)/(2 pi f) and Q = Im(Y)/Re(Y), section 2, equations (1) and (2)."""
    admittance = np.asarray(admittance, dtype=complex)
    if not np.all(np.isfinite(admittance)):
        raise MeasureError("admittance holds values that are not finite")
    if not np.all(admittance.imag > 0) or not np.all(admittance.real > 0):
        raise MeasureError("admittance is not that of a lossy capacitor at every point")
    return admittance.imag / (2 * np.pi * frequency), admittance.imag / admittance.real


def figures(capacitance, quality):
    """(Cmax/Cmin from the window's two ends, least Q over the window)."""
    ends = capacitance[0], capacitance[-1]
    return max(ends) / min(ends), float(np.min(quality))


def plot(path, tunes, curves, title):
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.0, 2.8), dpi=90)
    for label, (capacitance, quality), style in zip(curves, curves.values(), ("-", "--")):
        left.plot(tunes, capacitance * 1e15, style, marker=".", linewidth=1, label=label)
        right.plot(tunes, quality, style, marker=".", linewidth=1, label=label)
    left.set_ylabel("C at port 1 (fF)")
    right.set_ylabel("Q")
    for panel in (left, right):
        panel.set_xlabel("drain/source voltage (V)")
        panel.grid(True, linewidth=0.3)
        panel.legend(fontsize=7)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def two_port(corner, netlist, common):
    """{label: (C, Q) over the tuning points} of the varactor on p, with an ideal short and a virtual ground."""
    folder = corner["folder"] / "two_port"
    folder.mkdir(parents=True, exist_ok=True)
    includes = f'.include "{corner["header"]}"\n.include "{corner["netlist"]}"\n'
    spice.run(deck(includes, varactor_lines(netlist), common), folder, "two_port", minutes=10)
    y11, y12 = read_admittance(folder / "two_port.log")
    return {
        "ideal short": capacitance_and_quality(input_admittance(y11, y12)),
        f"virtual ground {VIRTUAL_GROUND_DB} dB": capacitance_and_quality(input_admittance(y11, y12, K)),
    }


def print_figures(curves):
    for suffix, (capacitance, quality) in zip(("short", "virtual"), curves.values()):
        ratio, least = figures(capacitance, quality)
        print(f"cmax_cmin_{suffix} = {ratio:.4f}")
        print(f"q_min_{suffix} = {least:.3f}")
        ends = capacitance[[0, -1]] * 1e15
        print(f"cmax_{suffix}_ff = {ends.max():.3f}")
        print(f"cmin_{suffix}_ff = {ends.min():.3f}")


def main():
    try:
        corner = spice.corner()
        netlist = corner["netlist"].read_text()
        common, _ = tank_bench.tank_common_mode(corner)
        print(f"common_mode_v = {common:.6f}")
        curves = two_port(corner, netlist, common)
    except (SimulationError, MeasureError, OSError) as error:
        print(f"varactor: {error}", file=sys.stderr)
        return 1

    print_figures(curves)
    title = (f"one varactor, {tank_bench.view(netlist)}, {corner['name']}, gate at {common:.3f} V, "
             f"{FREQUENCY / 1e9:g} GHz")
    plot(corner["folder"] / "varactor.png", TUNE_POINTS, curves, title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
