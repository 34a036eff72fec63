"""Device groups of the extracted core."""

# Each group in elm_core's extracted netlist: kit cell, gate net, channel nets (drain,
# source) and body net. Every finger whose cell, gate and channel match belongs to the
# group, so the clamp (gate on x) is not one of Mn's fingers.
GROUPS = {
    "Mn": ("sky130_fd_pr__nfet_01v8_lvt", "xtc_gn", ("x", "vss"), "vss"),
    "Mp": ("sky130_fd_pr__pfet_01v8_lvt", "xtc_gp", ("xtc_hs", "x"), "xtc_hs"),
    "Mh": ("sky130_fd_pr__pfet_01v8_lvt", "vbp", ("vdd", "xtc_hs"), "vdd"),
    "Msf": ("sky130_fd_pr__nfet_01v8_lvt", "xbuf_gsf", ("vdd", "fb"), "vss"),
    "Msk": ("sky130_fd_pr__nfet_01v8_lvt", "vbn", ("fb", "vss"), "vss"),
    "S0": ("sky130_fd_pr__nfet_01v8", "xbuf_g0", ("xbuf_n1", "fbk"), "vss"),
}


def block(lines, name):
    """(start, end) indices of a .subckt's first and .ends lines in a list of lines."""
    heads = [i for i, ln in enumerate(lines) if ln.lower().startswith(f".subckt {name} ")]
    if len(heads) != 1:
        raise ValueError(f"{len(heads)} .subckt {name} in the netlist, one expected")
    start = heads[0]
    for end in range(start, len(lines)):
        if lines[end].lower().startswith(".ends"):
            return start, end
    raise ValueError(f".subckt {name} has no .ends")


def in_group(nodes, cell, group):
    """Whether a device of this kit cell on these nodes (drain, gate, source, body) is a
    finger of the group."""
    g_cell, gate, channel, _ = GROUPS[group]
    return (cell == g_cell and len(nodes) == 4 and nodes[1] == gate
            and {nodes[0], nodes[2]} == set(channel))


def fingers(lines, group):
    """Indices of the lines of elm_core that are fingers of the group; none found fails."""
    start, end = block(lines, "elm_core")
    found = []
    for i in range(start + 1, end):
        parts = lines[i].split()
        if len(parts) > 5 and parts[0].upper().startswith("X") and in_group(parts[1:5], parts[5], group):
            found.append(i)
    if not found:
        raise ValueError(f"no finger of {group} in elm_core")
    if any(" m=" in lines[i] for i in found):
        raise ValueError(f"{group}'s fingers are merged (tools/merge_fingers.py): these "
                         "studies read Magic's extraction a finger a line")
    return found
