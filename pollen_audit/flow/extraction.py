"""A cell's Magic R+C extraction (build/pex/<name>.spice), kept current: rebuilt from the cell's stick unless
the one there was made under the same key (``buildkey``): the stick, the converter and Magic code, Magic's tech
set-up for sky130A and Magic's version. Sign-off, characterization and the margins read extractions through
``current``, never a build/pex left from another state of the sources."""
from __future__ import annotations

from pathlib import Path

from .. import buildkey, env
from ..tools import magic
from . import library, stick


def key(c) -> dict:
    tech = env.pdk_root() / "sky130A/libs.tech/magic"
    return {"stick": buildkey.file_hash(c.stick),
            "code": buildkey.code_key([buildkey.PKG / "flow/stick.py", buildkey.PKG / "tools/magic.py"]),
            "tech": buildkey.files_key([tech / "sky130A.tech", tech / "sky130A.magicrc"], env.pdk_root()),
            "magic": buildkey.tool_version("magic", ["--version"], ".")}


def current(c, build: Path = library.BUILD) -> Path:
    out = Path(build) / "pex" / f"{c.name}.spice"
    parts = key(c)
    if not buildkey.current(out, parts):
        stick.convert(c.stick, Path(build) / "mag")
        magic.extract_pex(Path(build) / "mag", c.name, out)
        buildkey.stamp(out, parts)
    return out
