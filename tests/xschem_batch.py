import os
import re
import shutil
import subprocess
from pathlib import Path

# xschem still exits 0 on a symbol it can't find, and says so only in its output and the netlist
TROUBLE = re.compile(r"not found|unable to|cannot|can't|error", re.I)
MISSING = "IS MISSING"


def netlist(schematic, libraries, folder, name="netlist.spice"):
    """The SPICE netlist that xschem writes of a schematic in batch mode, and xschem's output. xschem reads its
    xschemrc from ~/.xschem, and CI runs with an empty HOME, so the run gets a HOME of its own in folder."""
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not on the PATH, so no schematic can be netlisted"
    folder = Path(folder)
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    paths = [*map(str, libraries), "${XSCHEM_SHAREDIR}/xschem_library"]
    (home / ".xschem" / "xschemrc").write_text(
        "set XSCHEM_LIBRARY_PATH {}\n" + "".join(f"append XSCHEM_LIBRARY_PATH :{path}\n" for path in paths))

    target = folder / name
    target.unlink(missing_ok=True)
    done = subprocess.run([xschem, "-n", "-s", "-q", "-x", "-r", "-o", str(folder), "-N", name, str(schematic)],
                          cwd=folder, env=os.environ | {"HOME": str(home)}, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    assert done.returncode == 0, f"xschem exited with {done.returncode}\n{output}"
    trouble = [line for line in output.splitlines() if TROUBLE.search(line)]
    assert not trouble, "xschem reported:\n" + "\n".join(trouble)
    assert target.is_file(), f"xschem wrote no {target}\n{output}"
    text = target.read_text()
    assert MISSING not in text, f"a symbol is missing in {target}\n{text}"
    return text, output
