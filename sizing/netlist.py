import re

# device: (width variable, length variable or fixed length, reason)
BITCELL_DEVICES = {
    "xpd_q": ("w_pd", "l_pd", "holds q low against the access device, read SNM"),
    "xpd_qb": ("w_pd", "l_pd", "holds qb low against the access device, read SNM"),
    "xpg_q": ("w_pg", "l_pg", "write trip and read current against read SNM"),
    "xpg_qb": ("w_pg", "l_pg", "write trip and read current against read SNM"),
    "xpu_q": ("w_pu", "l_pu", "long for hold leakage at ff_hot, weak for write trip"),
    "xpu_qb": ("w_pu", "l_pu", "long for hold leakage at ff_hot, weak for write trip"),
}
SENSE_DEVICES = {
    "xtail": ("w_tail", 0.15, "decision time at the slow corners"),
    "xin_l": ("w_in", "l_in", "input pair offset"),
    "xin_r": ("w_in", "l_in", "input pair offset"),
    "xln_l": ("w_ln", "l_lat", "latch NMOS offset and regeneration"),
    "xln_r": ("w_ln", "l_lat", "latch NMOS offset and regeneration"),
    "xlp_l": ("w_lp", "l_lat", "latch PMOS offset"),
    "xlp_r": ("w_lp", "l_lat", "latch PMOS offset"),
    "xrst_outl": ("w_rst", "l_rst", "its mismatch adds to the latch PMOS while sae rises"),
    "xrst_outr": ("w_rst", "l_rst", "its mismatch adds to the latch PMOS while sae rises"),
    "xrst_xl": ("w_rst", "l_rst", "clears the internal node, mismatch shifts the offset"),
    "xrst_xr": ("w_rst", "l_rst", "clears the internal node, mismatch shifts the offset"),
}

SIZE = re.compile(r"\b(w|l|ad|as|pd|ps)=([0-9.eE+-]+)")


def device_sizes(text):
    """w, l, ad, as, pd, ps of every X device line in a netlist."""
    result = {}
    for line in text.splitlines():
        body = line.split("$")[0]
        fields = body.split()
        if not fields or not fields[0].lower().startswith("x") or "=" not in body:
            continue
        result[fields[0]] = {key: float(value) for key, value in SIZE.findall(body)}
    return result


def junction(w):
    return round(w * 0.29, 4), round(2 * w + 0.58, 4)


def resize(text, devices, sizes):
    """Rewrite the sizes and comment of each named device, nothing else."""
    seen = set()
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] in devices:
            width_name, length_name, reason = devices[fields[0]]
            w = sizes[width_name]
            l = sizes[length_name] if isinstance(length_name, str) else length_name
            area, perimeter = junction(w)
            body = line.split("$")[0].rstrip()
            body = re.sub(r"\bw=[^\s]+", f"w={w:g}", body)
            body = re.sub(r"\bl=[^\s]+", f"l={l:g}", body)
            body = re.sub(r"\bad=[^\s]+", f"ad={area:g}", body)
            body = re.sub(r"\bas=[^\s]+", f"as={area:g}", body)
            body = re.sub(r"\bpd=[^\s]+", f"pd={perimeter:g}", body)
            body = re.sub(r"\bps=[^\s]+", f"ps={perimeter:g}", body)
            line = f"{body} $ {w:g}/{l:g}, {reason}"
            seen.add(fields[0])
        lines.append(line)
    missing = set(devices) - seen
    if missing:
        raise ValueError(f"devices not found: {sorted(missing)}")
    return "\n".join(lines) + "\n"


def expected_sizes(devices, sizes):
    result = {}
    for device, (width_name, length_name, _) in devices.items():
        w = sizes[width_name]
        l = sizes[length_name] if isinstance(length_name, str) else length_name
        area, perimeter = junction(w)
        result[device] = {"w": w, "l": l, "ad": area, "as": area, "pd": perimeter, "ps": perimeter}
    return result
