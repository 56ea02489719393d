"""ngspice runs for the benches, inside signoff or on their own."""

import os
import subprocess
from pathlib import Path

from kobus import cores

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# leaf cells, as listed in signoff/kobus.toml; the parents are included by the decks
LEAF_CELLS = ("tx_mux2", "tx_driver", "pad_esd_tx", "pad_esd_rx", "rx_slicer", "rx_demux4",
              "strobe_rx", "strobe_delay", "rx_clktree", "vref_dac")

# corner table, as in the locked limits
CORNERS = {
    "tt": dict(process="tt", vdd=1.20, temp=25, res="typ", cap="typ", hbt="typ"),
    "ss": dict(process="ss", vdd=1.14, temp=110, res="wcs", cap="wcs", hbt="wcs"),
    "ff": dict(process="ff", vdd=1.26, temp=-40, res="bcs", cap="bcs", hbt="bcs"),
}


class SimulationError(RuntimeError):
    pass


def corner_from_env():
    """The corner signoff names, or tt when run by hand."""
    name = os.environ.get("SIGNOFF_CORNER", "tt")
    if "SIGNOFF_VDD" in os.environ:
        return name, dict(process=os.environ["SIGNOFF_PROCESS"], vdd=float(os.environ["SIGNOFF_VDD"]),
                          temp=float(os.environ["SIGNOFF_TEMP"]), res=os.environ.get("SIGNOFF_RES", "typ"),
                          cap=os.environ.get("SIGNOFF_CAP", "typ"), hbt=os.environ.get("SIGNOFF_HBT", "typ"))
    if name not in CORNERS:
        raise SimulationError(f"unknown corner {name}")
    return name, CORNERS[name]


def header_text(corner):
    """Model and corner lines for a run outside signoff, matching what signoff writes."""
    dio = {"typ": "tt", "wcs": "ss", "bcs": "ff"}[corner["res"]]
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {MODELS}/cornerMOShv.lib mos_{corner['process']}",
        f".lib {MODELS}/cornerRES.lib res_{corner['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{corner['cap']}",
        f".lib {MODELS}/cornerHBT.lib hbt_{corner['hbt']}",
        f".lib {MODELS}/cornerDIO.lib dio_{dio}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]) + "\n"


def header_path(folder, corner):
    """$SIGNOFF_HEADER under signoff, else a header written into the run folder."""
    if "SIGNOFF_HEADER" in os.environ:
        return Path(os.environ["SIGNOFF_HEADER"])
    path = Path(folder) / "header.spice"
    path.write_text(header_text(corner))
    return path


def header_at_temperature(header, temp):
    """The text of a corner's header with its temperature replaced, for a deck at a crossing."""
    lines = Path(header).read_text().splitlines()
    found = [index for index, line in enumerate(lines) if line.lower().startswith(".temp ")]
    if len(found) != 1:
        raise SimulationError(f"{header} has {len(found)} .temp lines, one expected")
    lines[found[0]] = f".temp {temp:g}"
    return "\n".join(lines) + "\n"


def _spiceinit(folder):
    if "SPICE_USERINIT_DIR" in os.environ:
        return os.environ["SPICE_USERINIT_DIR"]
    osdi = sorted((KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    init = Path(folder) / "init"
    init.mkdir(parents=True, exist_ok=True)
    (init / ".spiceinit").write_text("\n".join(lines) + "\n")
    return str(init)


def run(deck, folder, timeout=3600):
    """Run one deck in batch mode, one thread, in its own folder, every time.

    Returns the log text; raises on any error.
    """
    folder = Path(folder).resolve()
    deck = Path(deck).resolve()
    init = _spiceinit(folder)
    env = dict(os.environ, SPICE_USERINIT_DIR=init, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    log = folder / (Path(deck).stem + ".log")

    with cores.slots(1, f"ngspice {deck.name}"), open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                              env=env, timeout=timeout)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line
           or "Timestep too small" in line or "Unable to open" in line or "no such command" in line]
    if done.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed on {deck} (exit {done.returncode}): {bad[:3]}; see {log}")
    return text


# plain testbenches in benches/ and the parts a bench writes beside them

def testbench(name):
    """benches/<name>.sp, a plain deck that includes its generated parts from the run folder."""
    path = BENCHES / f"{name}.sp"
    if not path.is_file():
        raise SimulationError(f"missing testbench {path}")
    return path


def include_text(title, header, netlists, extra=()):
    """A generated include of the corner header, the cells and further files, each checked to exist."""
    lines = [f"* generated by {title}"]
    for path in dict.fromkeys(Path(path).resolve() for path in [header, *netlists, *extra]):
        if not path.is_file():
            raise SimulationError(f"missing netlist {path}")
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


def run_testbench(name, folder, parts, timeout=3600):
    """Write the generated parts (file name to text) into folder and run benches/<name>.sp there."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = testbench(name)
    for file_name, text in parts.items():
        (folder / file_name).write_text(text)
    return run(deck, folder, timeout=timeout)


def write_leaf_netlist(path, extracted=(), cells=LEAF_CELLS):
    """The leaf cells' netlists gathered into one file, for runs outside signoff.

    Cells named in extracted come from build/extracted (signoff extract), the others from their schematics.
    """
    path = Path(path)
    texts = []
    for cell in cells:
        if cell not in LEAF_CELLS:
            raise SimulationError(f"{cell} is not a leaf cell")
        source = ROOT / (f"build/extracted/{cell}.spice" if cell in extracted else f"circuits/{cell}.spice")
        if not source.is_file():
            raise SimulationError(f"missing netlist {source}")
        texts.append(source.read_text())
    path.write_text("\n".join(texts))
    return path
