"""Write the fault patches of the SKY130 channel from the current schematics and layout script."""

import re
import shutil
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FAULTS = ROOT / "tests" / "faults"
SOURCES = ["design/sky130/bias.sch", "design/sky130/csa.sch", "design/sky130/shaper.sch",
           "layout/sky130/csa_shaper.tcl"]


def replace_once(text, old, new, where):
    if text.count(old) != 1:
        raise SystemExit(f"regenerate: {where}: '{old[:60]}' is not found exactly once")
    return text.replace(old, new)


def double_cf(files):
    sheet = "design/sky130/csa.sch"
    cf = "C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 230 0 0 {name=CF model=cap_mim_m3_1 W=7.5 L=7.5 MF=1 spiceprefix=X}"
    files[sheet] = replace_once(files[sheet], cf, cf + "\nC {sky130_fd_pr/cap_mim_m3_1.sym} 1160 230 0 0 "
                                "{name=CF2 model=cap_mim_m3_1 W=7.5 L=7.5 MF=1 spiceprefix=X}", sheet)
    files[sheet] = replace_once(files[sheet], "N 1320 260 1320 290 {lab=in}",
                                "N 1160 200 1160 140 {lab=in}\nN 1160 260 1160 320 {lab=out}\n"
                                "N 1320 260 1320 290 {lab=in}", sheet)
    script = "layout/sky130/csa_shaper.tcl"
    files[script] = replace_once(files[script], "{csa_cf sh_cd", "{csa_cf csa_cf2 sh_cd", script)


def no_startup(files):
    sheet = "design/sky130/bias.sch"
    text, count = re.subn(r"C \{sky130_fd_pr/nfet_01v8_lvt\.sym\} 640 200 0 0 \{name=S1\n.*?\n\}\n", "",
                          files[sheet], flags=re.S)
    if count != 1:
        raise SystemExit("regenerate: XS1 is not found exactly once")
    for line in ("C {devices/lab_pin.sym} 660 200 0 1 {name=l9 sig_type=std_logic lab=vss}\n",
                 "N 660 170 660 -100 {lab=vbp}\n", "N 660 230 660 300 {lab=vss}\n",
                 "N 600 200 620 200 {lab=st}\n", "N 600 140 600 200 {lab=st}\n",
                 "N 600 140 820 140 {lab=st}\n"):
        text = replace_once(text, line, "", sheet)
    files[sheet] = text
    script = "layout/sky130/csa_shaper.tcl"
    files[script] = replace_once(files[script], " bias_s1 bias_s2", " bias_s2", script)


def half_cc(files):
    sheet = "design/sky130/shaper.sch"
    match = re.search(r"\{name=CC model=cap_mim_m3_1 W=([0-9.]+) L=\1 MF=1 spiceprefix=X\}", files[sheet])
    if not match:
        raise SystemExit("regenerate: XCC is not a square MIM capacitor")
    side = round(float(match.group(1)) / 2 ** 0.5, 2)
    files[sheet] = replace_once(files[sheet], match.group(0),
                                f"{{name=CC model=cap_mim_m3_1 W={side:g} L={side:g} MF=1 spiceprefix=X}}",
                                sheet)


def low_feedback_limit(files):
    sheet = "design/sky130/csa.sch"
    files[sheet] = replace_once(files[sheet], "{name=T7\nW=1\nL=8\nnf=1\n", "{name=T7\nW=36\nL=8\nnf=4\n",
                                sheet)


def no_buffer(files):
    sheet = "design/sky130/shaper.sch"
    text = files[sheet]
    for name in ("F", "FS", "RX", "RG"):
        text, count = re.subn(r"C \{sky130_fd_pr/[a-z0-9_]+\.sym\} -?\d+ -?\d+ \d \d \{name=" + name
                              + r"\n.*?\}\n", "", text, flags=re.S)
        if count != 1:
            raise SystemExit(f"regenerate: X{name} is not found exactly once")
    for name in ("CX", "CO"):
        text, count = re.subn(r"C \{sky130_fd_pr/cap_mim_m3_1\.sym\} -?\d+ -?\d+ \d \d \{name=" + name
                              + r" [^\n]*\}\n", "", text)
        if count != 1:
            raise SystemExit(f"regenerate: X{name} is not found exactly once")
    # The buffer's own nets x and g keep no device, and xschem fails on a labelled net without one
    for line in ("N 1080 -100 1080 -85 {lab=x}\n", "N 1080 -85 1080 -70 {lab=x}\n", "N 1080 -85 1130 -85 {lab=x}\n",
                 "N 1190 -85 1220 -85 {lab=g}\n", "N 1220 -85 1220 100 {lab=g}\n",
                 "C {devices/lab_pin.sym} 1080 -85 0 0 {name=l37 sig_type=std_logic lab=x}\n",
                 "C {devices/lab_pin.sym} 1220 0 0 0 {name=l57 sig_type=std_logic lab=g}\n"):
        text = replace_once(text, line, "", sheet)
    text = replace_once(text, "{name=l36 sig_type=std_logic lab=n3}", "{name=l36 sig_type=std_logic lab=out}",
                        sheet)
    files[sheet] = text
    script = "layout/sky130/csa_shaper.tcl"
    for device in (" sh_f sh_fs", " sh_rx sh_rg", " sh_cx sh_co"):
        files[script] = replace_once(files[script], device, "", script)


FAULT_EDITS = {
    "double_cf_sky130": (double_cf, "Deliberate test bug: a second feedback capacitor, equal to XCF, is added in\n"
                         "parallel in the schematic, which halves the CSA gain, and given a place in the\n"
                         "layout script."),
    "no_startup_sky130": (no_startup, "Deliberate test bug: the start-up device XS1 of the reference is removed from\n"
                          "the schematic and from the rows of the layout script."),
    "half_cc_sky130": (half_cc, "Deliberate test bug: the Miller capacitor XCC of the shaper amplifier is drawn\n"
                       "with half its area in the schematic, which halves its value."),
    "low_feedback_limit_sky130": (low_feedback_limit, "Deliberate test bug: the diode XT7 of the feedback tail mirror is "
                                  "drawn 36\ntimes wider in the schematic, which lowers the tail current, the current\n"
                                  "limit of the feedback, to about 0.2 nA at tt."),
    "no_buffer_sky130": (no_buffer, "Deliberate test bug: the output buffer (XF, XFS, XRX, XCX, XRG and XCO) is removed\n"
                         "from the schematic and from the rows of the layout script, and the label of the\n"
                         "integrating pole's node n3 is renamed out, so that out is taken from the pole."),
}


def main():
    for name, (edit, header) in FAULT_EDITS.items():
        with tempfile.TemporaryDirectory() as folder:
            base = Path(folder)
            files = {path: (ROOT / path).read_text() for path in SOURCES}
            for path, text in files.items():
                (base / "a" / path).parent.mkdir(parents=True, exist_ok=True)
                (base / "a" / path).write_text(text)
            edit(files)
            for path, text in files.items():
                (base / "b" / path).parent.mkdir(parents=True, exist_ok=True)
                (base / "b" / path).write_text(text)
            result = subprocess.run(["diff", "-ruN", "a", "b"], cwd=base, capture_output=True, text=True)
            if result.returncode != 1:
                raise SystemExit(f"regenerate: {name}: diff found no change or failed: {result.stderr}")
            body = re.sub(r"^((?:---|\+\+\+) \S+)\t.*$", r"\1", result.stdout, flags=re.M)
            shutil.rmtree(base / "a")
        notice = "Written by tests/faults/regenerate.py; run it again after a change of the sources."
        (FAULTS / f"{name}.patch").write_text(f"{header}\n{notice}\n\n{body}")
        print(f"regenerate: wrote tests/faults/{name}.patch")


if __name__ == "__main__":
    main()
