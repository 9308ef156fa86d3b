import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
PDK_ROOT = Path(__import__("os").environ.get("PDK_ROOT", "/opt/pdk"))


def subckt_ports(text, name):
    text = text.replace("\n+", " ")
    lines = [line.split() for line in text.splitlines() if line.lower().startswith(f".subckt {name} ")]
    assert len(lines) == 1, f"{len(lines)} definitions of {name}"
    return lines[0][2:]


def test_symbol_netlists_the_spice_top_level(tmp_path):
    (tmp_path / ".xschem").mkdir()
    done = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(PDK_ROOT / "sky130A/libs.tech/xschem/xschemrc"),
         "--tcl", f"append XSCHEM_LIBRARY_PATH :{ROOT / 'cells'}", "-o", str(tmp_path), str(CASES / "symbol_place.sch")],
        capture_output=True, text=True, env={**__import__("os").environ, "HOME": str(tmp_path)})
    netlist = tmp_path / "symbol_place.spice"
    assert netlist.is_file(), done.stdout + done.stderr
    text = netlist.read_text().replace("\n+", " ")
    instance = [line.split() for line in text.splitlines() if line.startswith("xfilter ")]
    assert len(instance) == 1
    ports = subckt_ports((ROOT / "cells/ketnpathfilter.spice").read_text(), "ketnpathfilter")
    assert instance[0][1:] == ports + ["ketnpathfilter"]
    include = re.findall(r"^\.include (\S+)", text, re.M)
    assert len(include) == 1 and Path(include[0]).resolve() == (ROOT / "build/ip/ketnpathfilter.spice").resolve()


def test_ip_netlist_defines_every_subcircuit_it_uses():
    text = (ROOT / "build/ip/ketnpathfilter.spice").read_text().replace("\n+", " ")
    defined = set(re.findall(r"^\.subckt (\S+)", text, re.M | re.I))
    used = set()
    for line in text.splitlines():
        fields = re.sub(r"'[^']*'", "", line).split()
        if fields and fields[0][0] in "xX":
            words = [field for field in fields[1:] if "=" not in field]
            if not words[-1].startswith("sky130_fd_pr__"):
                used.add(words[-1])
    assert "ketnpathfilter" in defined
    assert used <= defined, used - defined
    assert len(re.findall(r"^\.ends", text, re.M | re.I)) == len(defined)
