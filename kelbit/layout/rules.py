import os
import re
import shutil
import subprocess
from pathlib import Path

# values in um from the SG13G2 Layout Rules, chapter 5, Rppd from section 6.3 and LU.b from section 7.2.2
RULES = {
    "Act.a": (0.15, "Activ width"),
    "Act.b": (0.21, "Activ space"),
    "Act.c": (0.23, "Activ drain or source extension beyond the gate"),
    "Gat.a": (0.13, "GatPoly width"),
    "Gat.b": (0.18, "GatPoly space"),
    "Gat.c": (0.18, "GatPoly extension over Activ"),
    "Gat.d": (0.07, "GatPoly space to Activ"),
    "Cnt.a": (0.16, "Cont width"),
    "Cnt.b": (0.18, "Cont space"),
    "Cnt.c": (0.07, "Activ enclosure of Cont"),
    "Cnt.d": (0.07, "GatPoly enclosure of Cont"),
    "Cnt.e": (0.14, "Cont on GatPoly space to Activ"),
    "Cnt.f": (0.11, "Cont on Activ space to GatPoly"),
    "M1.a": (0.16, "Metal1 width"),
    "M1.b": (0.18, "Metal1 space"),
    "M1.c1": (0.05, "Metal1 endcap enclosure of Cont"),
    "M1.d": (0.09, "Metal1 area, um2"),
    "V1.a": (0.19, "Via1 width"),
    "V1.c": (0.01, "Metal1 enclosure of Via1"),
    "V1.c1": (0.05, "Metal1 endcap enclosure of Via1"),
    "V1.b": (0.22, "Via1 space"),
    "Mn.a": (0.20, "Metal2 to Metal5 width"),
    "Mn.b": (0.21, "Metal2 to Metal5 space"),
    "Mn.c": (0.005, "Metal(n) enclosure of Via(n-1)"),
    "Mn.c1": (0.05, "Metal(n) endcap enclosure of Via(n-1)"),
    "Mn.d": (0.144, "Metal2 to Metal5 area, um2"),
    "Vn.a": (0.19, "Via2 to Via4 width"),
    "Vn.b": (0.22, "Via2 to Via4 space"),
    "Vn.c": (0.005, "Metal(n) enclosure of Via(n)"),
    "Vn.c1": (0.05, "Metal(n) endcap enclosure of Via(n)"),
    "NW.a": (0.62, "NWell width"),
    "NW.c": (0.31, "NWell enclosure of P+ Activ"),
    "NW.d": (0.31, "NWell space to N+ Activ"),
    "NW.e": (0.24, "NWell enclosure of an NWell tie"),
    "NW.f": (0.24, "NWell space to a substrate tie"),
    "pSD.c": (0.18, "pSD enclosure of P+ Activ in NWell"),
    "pSD.c1": (0.03, "pSD enclosure of P+ Activ in PWell"),
    "pSD.d": (0.18, "pSD space to N+ Activ in PWell"),
    "pSD.d1": (0.03, "pSD space to N+ Activ in NWell"),
    "pSD.i": (0.30, "pSD enclosure of a PFET gate"),
    "pSD.j": (0.30, "pSD space to an NFET gate"),
    "pSD.k": (0.25, "pSD area, um2"),
    "pSD.b": (0.31, "pSD space or notch"),
    "EXTB.a": (0.31, "EXTBlock width"),
    "EXTB.b": (0.31, "EXTBlock space or notch"),
    "EXTB.c": (0.31, "EXTBlock space to pSD"),
    "Sal.a": (0.42, "SalBlock width"),
    "Sal.b": (0.42, "SalBlock space or notch"),
    "Sal.c": (0.20, "SalBlock extension over Activ or GatPoly"),
    "Sal.d": (0.20, "SalBlock space to unrelated Activ or GatPoly"),
    "Sal.e": (0.20, "SalBlock space to Cont"),
    "Rppd.a": (0.50, "rppd GatPoly width"),
    "Rppd.b": (0.18, "rppd pSD enclosure of GatPoly"),
    "Rppd.c": (0.20, "rppd SalBlock space to Cont, both least and greatest"),
    "Rppd.d": (0.18, "rppd EXTBlock enclosure of GatPoly"),
    "Rppd.e": (0.50, "rppd SalBlock length"),
    "LU.b": (20.0, "distance from N+ Activ in PWell to a substrate tie"),
}

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "SalBlock": (28, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
    "prBoundary": (189, 0),
}

GRID = 0.005


def rule(name):
    return RULES[name][0]


KIT = "ihp-sg13g2"
VALUE = re.compile(r"\d+(?:\.\d+)?")


class KitRuleError(RuntimeError):
    pass


def rules_document(kit=KIT):
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / kit / "libs.doc" / "doc" / "SG13G2_os_layout_rules.pdf"


def document_text(document):
    document = Path(document)
    if not document.is_file():
        raise KitRuleError(f"no layout rules document at {document}")
    if shutil.which("pdftotext") is None:
        raise KitRuleError("pdftotext (poppler-utils) is not on PATH, so the kit's layout rules can't be read")
    result = subprocess.run(["pdftotext", "-layout", str(document), "-"], capture_output=True, text=True, encoding="utf-8", errors="replace")
    if result.returncode != 0:
        raise KitRuleError(f"pdftotext failed on {document}: {result.stderr.strip()}")
    return result.stdout


def parse_values(text, names):
    names = list(names)
    wanted = set(names)

    # a name can come again in a later chapter under a marker layer, as Cnt.c does inside DigiBnd,
    # so only the first line that opens with it counts
    lines = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] in wanted and fields[0] not in lines:
            lines[fields[0]] = line

    missing = [name for name in names if name not in lines]
    if missing:
        raise KitRuleError(f"no rule line for {', '.join(missing)} in the layout rules")

    # a wrapped description keeps its value on the first line
    values, unread = {}, []
    for name in names:
        fields = lines[name].split()
        if len(fields) < 3 or not VALUE.fullmatch(fields[-1]):
            unread.append(f"{name}: {lines[name].strip()!r}")
        else:
            values[name] = float(fields[-1])
    if unread:
        raise KitRuleError("no value at the end of the rule line for " + "; ".join(unread))
    return values


def kit_values(names=RULES, document=None):
    return parse_values(document_text(document or rules_document()), names)


def drift(kit, table=RULES):
    # the tolerance only absorbs float noise: V1.c is 0.01, so a 10% change is a single nanometre
    differences = []
    for name, (value, _) in table.items():
        if name not in kit:
            differences.append(f"{name}: table {value:g}, kit has no value")
        elif abs(value - kit[name]) > GRID / 1000:
            differences.append(f"{name}: table {value:g}, kit {kit[name]:g}")
    return differences
