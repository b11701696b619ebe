"""formats.liberty on the kit's real files (issue 13): .lib.gz read transparently, a file that is neither text
nor gzip refused with its name, repeated attributes kept, groups with several names, one structural scan of
the whole file (braces, strings, comments, where every cell is), every cell of hd, hdll and hs parsed.

Every damaged input is a copy of a kit file (or of a few of its cells) made here, at test time."""
from __future__ import annotations

import gzip
import os
import re
import time
from pathlib import Path

import pytest

from pollen_audit.formats import liberty
from pollen_audit.report import BadInput

PDK_ROOT = Path(os.environ.get("PDK_ROOT", ""))
FLOW_HOME = Path(os.environ.get("FLOW_HOME", ""))
KIT_TT = {
    "hd": PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib",
    "hdll": PDK_ROOT / "sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz",
    "hs": FLOW_HOME / "platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib",
}
FEW = ["inv_1", "nand2_1", "dfrtp_1", "mux2_1", "o21ai_1"]     # present in all three libraries
HD = KIT_TT["hd"]
CELL_HEADER = re.compile(r'^[ \t]*cell[ \t]*\([ \t]*"?([\w.]+)"?[ \t]*\)[ \t]*\{', re.M)   # an independent count


def _small_copy(src: Path, names: list, dst: Path) -> Path:
    """A Liberty file made of ``src``'s library statements and the cells ``names`` (full names), written
    plain (or gzip-compressed if ``dst`` ends in .gz)."""
    lf = liberty.LibertyFile.open(src)
    spans = {sp.names[0]: sp for sp in lf.spans}
    text = lf.text[:lf.spans[0].start] + "".join(lf.text[spans[n].start:spans[n].end] + "\n\n    " for n in names)
    text = text.rstrip() + "\n}\n"
    if dst.name.endswith(".gz"):
        dst.write_bytes(gzip.compress(text.encode()))
    else:
        dst.write_text(text)
    return dst


def _group_span(text: str, header: str) -> tuple:
    """[start, end) of the group whose header line is ``header`` (first one), braces counted."""
    start = text.index(header)
    depth, i = 0, text.index("{", start)
    while True:
        ch = text[i]
        depth += ch == "{"
        depth -= ch == "}"
        i += 1
        if depth == 0:
            return start, i


# ----------------------------------------------------------------------------- gzip and binary files

def test_gz_copy_reads_equal_to_the_plain_file(tmp_path):
    names = [f"sky130_fd_sc_hd__{c}" for c in FEW]
    plain = _small_copy(HD, names, tmp_path / "few.lib")
    gz = tmp_path / "few.lib.gz"
    gz.write_bytes(gzip.compress(plain.read_bytes()))
    a, b = liberty.read(plain), liberty.read(gz)
    assert b == a and [c.name for c in b.find("cell")] == names
    la, lb = liberty.LibertyFile.open(plain), liberty.LibertyFile.open(gz)
    assert lb.names() == la.names() == names and lb.library == la.library
    assert all(lb.cell(n) == la.cell(n) == liberty.cell(a, n) for n in names)


def test_hdll_gz_equals_its_gunzipped_copy(tmp_path):
    """The kit's own hdll .lib.gz: LibertyFile on it and on a gunzipped copy agree (library, cell list, cells)."""
    plain = tmp_path / "hdll_tt.lib"
    plain.write_bytes(gzip.decompress(KIT_TT["hdll"].read_bytes()))
    a, b = liberty.LibertyFile.open(plain), liberty.LibertyFile.open(KIT_TT["hdll"])
    assert b.names() == a.names() and len(a.names()) == len(CELL_HEADER.findall(a.text)) > 300
    assert b.library == a.library
    for c in FEW:
        n = f"sky130_fd_sc_hdll__{c}"
        assert b.cell(n) is not None and b.cell(n) == a.cell(n)


def test_binary_named_lib_gz_is_bad_input_naming_the_file(tmp_path):
    src = HD.read_bytes()[:4096]
    bad = tmp_path / "junk.lib.gz"
    bad.write_bytes(bytes(range(256)) * 8 + src)                   # no gzip magic, not text
    for reader in (liberty.read, liberty.LibertyFile.open):
        with pytest.raises(liberty.LibertyError) as e:
            reader(bad)
        assert isinstance(e.value, BadInput)
        assert str(e.value).startswith(f"{bad}: neither text nor gzip (named .gz, but without the gzip magic")
    cut = tmp_path / "cut.lib.gz"                                  # a real gzip stream, truncated
    cut.write_bytes(gzip.compress(HD.read_bytes()[:200000])[:5000])
    with pytest.raises(liberty.LibertyError, match=rf"^{re.escape(str(cut))}: a damaged gzip file"):
        liberty.LibertyFile.open(cut)
    nul = tmp_path / "nul.lib"                                     # UTF-8 clean but binary (NUL bytes)
    nul.write_bytes(src[:100] + b"\0\0\0" + src[100:])
    with pytest.raises(liberty.LibertyError, match=rf"^{re.escape(str(nul))}: neither text nor gzip: a NUL byte "
                                                   r"at offset 100"):
        liberty.read(nul)


def test_bad_gz_liberty_through_the_cli_exits_2(tmp_path, capsys):
    """`pollen-audit characterize --resim <binary .lib.gz>`: exit 2, one line naming the file, no report."""
    from pollen_audit import cli
    bad = tmp_path / "junk.lib.gz"
    bad.write_bytes(bytes(range(256)) * 8)
    out = tmp_path / "out"
    rc = cli.main(["characterize", "--resim", str(bad), "--cells", "inv_1", "--out", str(out)])
    err = capsys.readouterr().err
    assert rc == 2 and "junk.lib.gz: neither text nor gzip" in err and "Traceback" not in err
    assert not (out / "characterize.json").exists()


# ----------------------------------------------------------------------------- repeated attributes, names

def test_repeated_voltage_map_all_kept():
    lf = liberty.LibertyFile.open(HD)
    expect = [[m.group(1), m.group(2)] for m in re.finditer(r'^\s*voltage_map\s*\(\s*"(\w+)"\s*,\s*([\d.]+)\s*\)',
                                                            lf.text[:lf.spans[0].start], re.M)]
    assert len(expect) == 8
    assert lf.library.all("voltage_map") == expect
    assert lf.library.attrs["voltage_map"] == expect[-1]            # callers that want one value: the last
    assert lf.library.all("delay_model") == ["table_lookup"] and lf.library.all("no_such") == []
    lib = liberty.parse('library (x) {\n  a : 1;\n  a : 2;\n  m (p, 1);\n  m (q, 2);\n  m (r, 3);\n}\n', "x.lib")
    assert lib.all("a") == ["1", "2"] and lib.attrs["a"] == "2"
    assert lib.all("m") == [["p", "1"], ["q", "2"], ["r", "3"]]


def _nand2_with_pin_lists(tmp_path) -> Path:
    """hd nand2_1 with its input pins merged into `pin ("A", "B")` and its output named `pin ("Y", "Z")`, plus
    an input bus D of two pins."""
    name = "sky130_fd_sc_hd__nand2_1"
    text = _small_copy(HD, [name], tmp_path / "one.lib").read_text()
    b0, b1 = _group_span(text, 'pin ("B") {')
    text = text[:b0] + text[b1:]
    assert text.count('pin ("A") {') == 1 and text.count('pin ("Y") {') == 1
    text = text.replace('pin ("A") {', 'pin ("A", "B") {').replace('pin ("Y") {', 'pin ("Y", "Z") {')
    bus = ('bus ("D") {\n            bus_type : "d2";\n            direction : "input";\n'
           '            pin ("D[0]") {\n                capacitance : 0.002;\n            }\n'
           '            pin ("D[1]") {\n                capacitance : 0.003;\n            }\n        }\n        ')
    text = text.replace('pin ("A", "B") {', bus + 'pin ("A", "B") {')
    p = tmp_path / "lists.lib"
    p.write_text(text)
    return p


def test_pin_lists_every_name_found(tmp_path):
    p = _nand2_with_pin_lists(tmp_path)
    name = "sky130_fd_sc_hd__nand2_1"
    for lib in (liberty.read(p), liberty.LibertyFile.open(p).parse_all()):
        c = liberty.cell(lib, name)
        a, b = c.find("pin", "A"), c.find("pin", "B")
        assert len(a) == 1 and b == a and b[0].names == ["A", "B"] and b[0].name == "A"
        assert liberty.pin(c, "B") is b[0] and liberty.pin(c, "Z") is liberty.pin(c, "Y")
        assert [n for n, _ in liberty.pins(c)] == ["D[0]", "D[1]", "A", "B", "Y", "Z"]
        assert liberty.pin(c, "D[1]").attrs["capacitance"] == "0.003" and c.find("bus", "D")[0].names == ["D"]
        for out in ("Y", "Z"):
            for rel in ("A", "B"):
                t = liberty.timing(lib, name, out, rel)
                assert t is not None and t.attrs["related_pin"] == rel
        tab = liberty.table(lib, name, "Z", "B", "cell_fall")
        assert tab == liberty.table(lib, name, "Y", "B", "cell_fall") and len(tab["values"]) > 1
        assert liberty.timing(lib, name, "Q", "A") is None


# ----------------------------------------------------------------------------- whole-file structure

@pytest.fixture(scope="module")
def hd_text() -> str:
    return HD.read_text()


def _line_of(text: str, pos: int) -> int:
    return text.count("\n", 0, pos) + 1


def test_missing_brace_in_a_kit_cell_is_file_line_error(tmp_path, hd_text):
    """A timing group's closing '}' deleted in a cell mid-file: the scan stops at the next cell (found inside
    the damaged one), naming the damaged cell, and points at the misplaced '}' by its indent."""
    lines = hd_text.split("\n")
    start = next(i for i, l in enumerate(lines) if l.startswith('    cell ("sky130_fd_sc_hd__nand2_1")'))
    k = next(i for i in range(start, len(lines)) if lines[i] == "            }")      # a timing group's end
    nxt = next(i for i in range(start + 1, len(lines)) if lines[i].startswith("    cell ("))
    bad = tmp_path / "bad.lib"
    bad.write_text("\n".join(lines[:k] + lines[k + 1:]))
    with pytest.raises(liberty.LibertyError) as e:
        liberty.LibertyFile.open(bad)
    m = re.match(rf"^{re.escape(str(bad))}:(\d+): unbalanced braces: cell \(([\w.]+)\) is inside cell "
                 r"\(sky130_fd_sc_hd__nand2_1\) opened at line (\d+): a '}' is missing in it \(the '}' at line (\d+) "
                 r"closes \w+ \(.*\) opened at line (\d+) at another indent: the missing '}' is above it\)$", str(e.value))
    assert m, str(e.value)
    assert int(m.group(1)) == nxt and int(m.group(3)) == start + 1   # (the line after k moved up by one)
    assert k < int(m.group(4)) < nxt and start + 1 < int(m.group(5)) <= k
    with pytest.raises(liberty.LibertyError, match=rf"^{re.escape(str(bad))}:\d+: unbalanced braces"):
        liberty.read(bad)                                            # the whole-file parse agrees


def test_extra_brace_truncation_and_strings(tmp_path, hd_text):
    lines = hd_text.split("\n")
    start = next(i for i, l in enumerate(lines) if l.startswith('    cell ("sky130_fd_sc_hd__inv_1")'))
    k = next(i for i in range(start, len(lines)) if lines[i] == "            }")
    extra = tmp_path / "extra.lib"                                   # one '}' too many: the library closes early
    extra.write_text("\n".join(lines[:k] + ["            }"] + lines[k:]))
    nxt = next(i for i in range(start + 1, len(lines)) if lines[i].startswith("    cell (")) + 2
    with pytest.raises(liberty.LibertyError, match=rf"^{re.escape(str(extra))}:{nxt}: a second top-level group "
                                                   r"cell \("):
        liberty.LibertyFile.open(extra)
    cut = tmp_path / "cut.lib"                                       # truncated after a whole line
    cut.write_text("\n".join(lines[:k + 40]) + "\n")
    with pytest.raises(liberty.LibertyError, match=rf"^{re.escape(str(cut))}:{k + 40}: unbalanced braces: the "
                                                   r"file ends inside \d+ group\(s\): library "
                                                   r"\(sky130_fd_sc_hd__tt_025C_1v80\) line 1, cell "
                                                   rf"\(sky130_fd_sc_hd__inv_1\) line {start + 1}"):
        liberty.LibertyFile.open(cut)
    s = tmp_path / "string.lib"                                      # an unterminated string
    s.write_text("\n".join(lines[:k] + ['            when : "A & B;'] + lines[k:]))
    with pytest.raises(liberty.LibertyError, match=rf"^{re.escape(str(s))}:{k + 1}: unterminated string"):
        liberty.LibertyFile.open(s)
    junk = tmp_path / "junk.lib"                                     # text after the library group
    junk.write_text(hd_text + "\nfoo : 1;\n")
    with pytest.raises(liberty.LibertyError, match=rf"^{re.escape(str(junk))}:\d+: text after the library group"):
        liberty.LibertyFile.open(junk)


def test_braces_in_strings_and_comments_are_not_structure(tmp_path):
    """A '{' or '}' inside a string or a comment does not count, and a ';' inside a string does not hide the
    next group's header."""
    name = "sky130_fd_sc_hd__inv_1"
    text = _small_copy(HD, [name], tmp_path / "one.lib").read_text()
    text = text.replace('    cell ("sky130_fd_sc_hd__inv_1") {',
                        '    comment : "a } b { c; d";\n    /* } { */\n    cell ("sky130_fd_sc_hd__inv_1") {', 1)
    p = tmp_path / "str.lib"
    p.write_text(text)
    lf = liberty.LibertyFile.open(p)
    assert lf.names() == [name] and lf.library.attrs["comment"] == "a } b { c; d"
    assert lf.cell(name) == liberty.cell(liberty.read(p), name)
    assert lf.cell(name).line == _line_of(text, text.index('cell ("sky130_fd_sc_hd__inv_1")'))


def test_cells_are_found_without_indentation(tmp_path):
    """The scan finds cells by the file's structure, not by their indent: a file written on one line per
    group, or without indentation, gives the same cells."""
    names = [f"sky130_fd_sc_hd__{c}" for c in FEW[:3]]
    text = _small_copy(HD, names, tmp_path / "few.lib").read_text()
    flat = tmp_path / "flat.lib"
    flat.write_text(re.sub(r"\n[ \t]+", "\n", text))
    a, b = liberty.LibertyFile.open(tmp_path / "few.lib"), liberty.LibertyFile.open(flat)
    assert b.names() == a.names() == names
    assert all(len(b.cell(n).find("pin")) == len(a.cell(n).find("pin")) > 0 for n in names)


# ----------------------------------------------------------------------------- the kit's files

@pytest.mark.parametrize("lib", ["hd", "hdll", "hs"])
def test_a_few_cells_of_each_kit_library(lib):
    t = time.monotonic()
    lf = liberty.LibertyFile.open(KIT_TT[lib])
    scan_s = time.monotonic() - t
    assert lf.names() == CELL_HEADER.findall(lf.text)
    assert scan_s < 10, f"structural scan of {lib} took {scan_s:.1f} s"
    assert len(lf.library.all("voltage_map")) >= 4 and lf.templates
    for c in FEW:
        g = lf.cell(f"sky130_fd_sc_{lib}__{c}")
        assert g is not None and float(g.attrs["area"]) > 0
        outs = [p for p in g.find("pin") if p.attrs.get("direction") == "output"]
        assert outs and all(p.find("timing") for p in outs)
        arc = next(t for t in outs[0].find("timing") if t.find("cell_rise"))
        assert lf.value(arc.find("cell_rise")[0], 0.1, 0.01) > 0


@pytest.mark.slow
@pytest.mark.parametrize("lib", ["hd", "hdll", "hs"])
def test_every_cell_of_each_kit_library_parses(lib):
    t = time.monotonic()
    lf = liberty.LibertyFile(KIT_TT[lib])
    scan_s = time.monotonic() - t
    whole = lf.parse_all()
    parse_s = time.monotonic() - t - scan_s
    cells = whole.find("cell")
    assert [c.name for c in cells] == CELL_HEADER.findall(lf.text) and len(cells) > 300
    lines, pos, line = [], 0, 1
    for m in CELL_HEADER.finditer(lf.text):
        line += lf.text.count("\n", pos, m.start())
        pos = m.start()
        lines.append(line)
    assert [c.line for c in cells] == lines
    assert all("area" in c.attrs and c.find("pg_pin") for c in cells)
    print(f"{lib}: {len(cells)} cells, scan {scan_s:.2f} s, parse of every cell {parse_s:.2f} s")


def test_bus_without_pin_groups_stands_for_its_bits(tmp_path):
    """hdll's muxb4to1_1 declares `bus (D)` of `bus_type : bus4` with no pin groups: its pins are D[3]..D[0]
    (the library's `type (bus4)` gives bit_from 3, bit_to 0); a copy whose type says 0..1 gives D[0], D[1]."""
    lf = liberty.LibertyFile.open(KIT_TT["hdll"])
    c = lf.cell("sky130_fd_sc_hdll__muxb4to1_1")
    names = [n for n, _ in liberty.pins(c, lf.library)]
    assert names[:4] == ["D[3]", "D[2]", "D[1]", "D[0]"] and "Z" in names
    assert "D" not in [n for n, _ in liberty.pins(c)]             # without the library the bits are unknown
    lib = liberty.parse('library (x) { type (bus2) { base_type : array ; data_type : bit ; bit_width : 2 ; '
                        'bit_from : 0 ; bit_to : 1 ; } cell (c) { bus (D) { bus_type : bus2 ; direction : input ; } } }')
    assert [n for n, _ in liberty.pins(liberty.cell(lib, "c"), lib)] == ["D[0]", "D[1]"]
