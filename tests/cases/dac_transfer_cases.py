# writes the dac_transfer_*.txt tables beside it in the layout of the transfer bench's wrdata; do not edit them
import pathlib

FOLDER = pathlib.Path(__file__).parent
BITS = 6
CODES = 2 ** BITS
VREFH, VREFL, VDD = 1.2, 0.6, 1.2
NAMES = ["v-sweep", "v(code)", *(f"v(d{bit})" for bit in reversed(range(BITS))), "v(vout)", "v(vrefh)", "v(vrefl)"]


def row(code, vout=None):
    vout = VREFL + code * (VREFH - VREFL) / (CODES - 1) if vout is None else vout
    inputs = [VDD * ((code >> bit) & 1) for bit in reversed(range(BITS))]
    return [float(code), float(code), *inputs, vout, VREFH, VREFL]


def text(rows):
    lines = [" " + "".join(f"{name:<17}" for name in NAMES)]
    lines += [" " + "".join(f"{value:.9e}  " for value in values) for values in rows]
    return "\n".join(lines) + "\n"


def tables():
    ideal = text([row(code) for code in range(CODES)])
    lines = ideal.split("\n")

    # cut in the middle of code 40's line, as a run stopped while writing would leave it
    truncated = "\n".join(lines[:41] + [lines[41][:60]]) + "\n"

    value = f"{row(20)[-3]:.9e}"
    garbled = ideal.replace(value, value[:5] + "#$%" + value[8:], 1)
    missing = text([row(code) for code in range(CODES) if code != 17])
    repeated = text([row(code if code != 18 else 17) for code in range(CODES)])
    infinite = text([row(code, float("nan") if code == 33 else None) for code in range(CODES)])
    return {"ideal": ideal, "truncated": truncated, "garbled": garbled, "missing_code": missing,
            "repeated_code": repeated, "nan": infinite}


def path(name):
    return FOLDER / f"dac_transfer_{name}.txt"


if __name__ == "__main__":
    for name, content in tables().items():
        path(name).write_text(content, newline="\n")
