import subprocess
from pathlib import Path

from medra.mash import FRAC_BITS, WORD_BITS, check_word

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "rtl" / "mash.sv"
BUFFERS = ("sg13g2_buf_1", "sg13g2_buf_2")


def build(folder, source=SOURCE, models=(), parameters=None, name="mash.vvp"):
    """Compile the modulator, with any models that instantiate it, for d_cosim; returns the compiled file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / name
    target.unlink(missing_ok=True)
    overrides = [f"-P{key}={value}" for key, value in (parameters or {}).items()]
    command = ["iverilog", "-g2012", "-Wall", *overrides, "-o", str(target), *map(str, models), str(source)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    if result.returncode != 0 or not target.is_file():
        raise RuntimeError(f"iverilog failed on {source}:\n{result.stderr}")
    return target.resolve()


def cards(clock, outputs, word, vdd="vdd", vss="vss", reset=None, reset_n=None, folder=None,
          program="mash.vvp", buffer="sg13g2_buf_1", prefix="mash"):
    """Netlist lines for the modulator in d_cosim, from the analog clock to buffered n5..n0.

    `outputs` names the six buffered nets in the order n0..n5. One of `reset` (high holds the
    modulator in reset) or `reset_n` (low holds it) names an analog net. With `folder` the
    logic is compiled there and named relative to it, so ngspice must run in that folder.
    Bridge thresholds and levels follow the deck parameter vdd.

    Icarus takes the inputs that d_cosim hands it at time zero before its processes wait
    on them, so an edge there is lost: hold the reset across the first rising clock edge,
    or assert it after time zero.
    """
    word = check_word(word)
    outputs = list(outputs)
    if len(outputs) != 6 or len(set(outputs)) != 6 or not all(isinstance(net, str) and net for net in outputs):
        raise ValueError(f"need six distinct output nets n0..n5, got {outputs!r}")
    if (reset is None) == (reset_n is None):
        raise ValueError("give exactly one of reset and reset_n")
    if buffer not in BUFFERS:
        raise ValueError(f"buffer must be one of {BUFFERS}, not {buffer!r}")
    if folder is not None:
        program = build(folder).name

    # ngspice lowers the case of sim_args, so a path with capitals names another file
    program = str(program)
    if not program or '"' in program or program != program.lower():
        raise ValueError(f"compiled file {program!r} needs a lower-case path; compile into ngspice's working folder")

    one, zero = f"{prefix}_one", f"{prefix}_zero"
    word_nets = [one if word >> bit & 1 else zero for bit in reversed(range(WORD_BITS))]
    digital = [f"{prefix}_n{bit}" for bit in reversed(range(6))]
    driven = [f"{prefix}_d{bit}" for bit in reversed(range(6))]

    lines = [
        f"* modulator, word {word >> FRAC_BITS} + {word % (1 << FRAC_BITS)}/2^{FRAC_BITS}",
        f"a{prefix}_adc [{clock} {reset_n or reset}] [{prefix}_clk {prefix}_rst{'_n' if reset is None else ''}] {prefix}_adc",
        "* equal thresholds, since a level between them reads x and 0-x-1 is two rising edges in verilog",
        f".model {prefix}_adc adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10p fall_delay=10p",
    ]
    if reset is not None:
        lines += [
            f"a{prefix}_reset {prefix}_rst {prefix}_rst_n {prefix}_inverter",
            f".model {prefix}_inverter d_inverter rise_delay=10p fall_delay=10p",
        ]
    lines += [
        f"a{prefix}_one {one} {prefix}_pullup",
        f".model {prefix}_pullup d_pullup",
        f"a{prefix}_zero {zero} {prefix}_pulldown",
        f".model {prefix}_pulldown d_pulldown",
        f"a{prefix} [{prefix}_clk {prefix}_rst_n",
        f"+ {' '.join(word_nets[:6])}",
        *(f"+ {' '.join(word_nets[start:start + 8])}" for start in range(6, WORD_BITS - 8, 8)),
        f"+ {' '.join(word_nets[WORD_BITS - 8:])}]",
        f"+ [{' '.join(digital)}] {prefix}_logic",
        f'.model {prefix}_logic d_cosim simulation="ivlng" sim_args=["{program}"] delay=10p',
        f"a{prefix}_dac [{' '.join(digital)}] [{' '.join(driven)}] {prefix}_dac",
        f".model {prefix}_dac dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=50p t_fall=50p",
    ]
    for bit in reversed(range(6)):
        lines.append(f"x{prefix}_buffer{bit} {outputs[bit]} {prefix}_d{bit} {vdd} {vss} {buffer}")
    return "\n".join(lines) + "\n"
