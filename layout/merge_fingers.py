import re
import sys

SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def parse_params(words):
    params = {}
    for word in words:
        if "=" not in word:
            raise ValueError(f"not a parameter: {word}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    return params


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


# Magic writes every finger as its own transistor, and each PSP instance costs the same at every Newton
# iteration, so the drawn stage simulated finger by finger took 2.2 times the CPU of the schematic.
# Fingers on the same four nets with the same model and length become one device with ng fingers and
# the summed width and junction areas, and MIM units on the same plates one device with m. Transistors
# with drain, gate and source on one net carry no current and are dropped, as LVS drops them.
def merge(lines):
    out, mos, mim = [], {}, {}
    order = []
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            out.append(line)
            continue
        at = next((i for i, w in enumerate(words) if "=" in w), len(words))
        model, nets = words[at - 1], words[1:at - 1]
        params = parse_params(words[at:])

        if model.startswith("sg13_") and len(nets) == 4:
            drain, gate, source, bulk = nets
            if drain == gate == source:
                continue
            if source < drain:
                drain, source = source, drain
                params = {SWAPPED.get(k, k): v for k, v in params.items()}
            rest = tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED + ("ng", "m")))
            key = (model, drain, gate, source, bulk, rest)
            if params.get("m", "1") != "1":
                raise ValueError(f"m on an extracted transistor: {line.strip()}")
            entry = mos.setdefault(key, {"ng": 0, **{k: 0.0 for k in SUMMED}, "name": words[0]})
            if entry["ng"] == 0:
                order.append(("mos", key))
            entry["ng"] += int(params.get("ng", "1"))
            for k in SUMMED:
                entry[k] += number(params.get(k, "0"))
        elif model == "cap_cmim" and len(nets) == 2:
            key = (nets[0], nets[1], params["l"], params["w"])
            if key not in mim:
                mim[key] = {"m": 0, "name": words[0]}
                order.append(("mim", key))
            mim[key]["m"] += int(params.get("m", "1"))
        else:
            out.append(line)

    devices = []
    for kind, key in order:
        if kind == "mos":
            model, drain, gate, source, bulk, rest = key
            entry = mos[key]
            sizes = " ".join(f"{k}={entry[k]:.6g}" for k in SUMMED)
            extra = " ".join(f"{k}={v}" for k, v in rest)
            devices.append(f"{entry['name']} {drain} {gate} {source} {bulk} {model} {sizes} ng={entry['ng']} {extra}\n")
        else:
            plus, minus, length, width = key
            devices.append(f"{mim[key]['name']} {plus} {minus} cap_cmim l={length} w={width} m={mim[key]['m']}\n")

    # devices go just after the .subckt line, the rest keeps its place
    head = next(i for i, line in enumerate(out) if line.lower().startswith(".subckt"))
    return out[:head + 1] + devices + out[head + 1:]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    with open(sys.argv[1]) as source:
        lines = source.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"merge_fingers: no .subckt in {sys.argv[1]}")
    merged = merge(lines)
    with open(sys.argv[2], "w") as target:
        target.writelines(merged)
    before = sum(1 for line in lines if line[:1] in "Xx")
    after = sum(1 for line in merged if line[:1] in "Xx")
    print(f"merge_fingers: {before} devices in, {after} out")


if __name__ == "__main__":
    main()
