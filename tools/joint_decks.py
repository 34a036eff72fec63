"""Scratch decks for the joint study's sensitivities (doc/nf_reach.md, its sections
"Sensitivities (transistors, extracted core)" and "The study's point on the transistors").

Copies the folder of one `signoff sim` run (run.sp, cells.spice with the
extracted core) and changes one part of the copy:

  balun:k=K,d=D   the balun's current times K at the same densities (device counts,
                  couplers and loads times K), its degeneration gm*R times D
                  (Reg and Res times D/K); the bypasses across them (XCeg, XCes)
                  times K/D, so each bypass's zero R C stays where it is; the
                  replicas that set the CS's and the CG's gates follow D
  bypass:f=F      the bypass capacitors across the balun's degenerations (XCeg, XCes)
                  times F, all else kept: each bypass's zero times 1/F
  load:r=R        a linear R ohm from fb to vss through 100 pF (ideal, diagnosis only):
                  the CG's input resistance changed alone
  pair:c=C,n=N    the head Mh times C (the pair's current), each Mn finger times N
                  (N chosen so gm_n + gm_p holds)
  rl:f=F          the core's R_L times F (its length)
  rf:f=F          every unit of the R_F array times F (its length): R_F rematched
  cin:c=C         an ideal C farad from the core's input to vss; negative, it stands for
                  wiring taken off C_in (diagnosis only)

and writes the copy's control block: `iip3` keeps the bench's two transients,
`op` prints the operating point the study reads (stack, pair, balun, supply).
The study runs on schematics only where it edits or probes devices: it needs the balun as
its schematic (XMcg, XMcs and the rest by name) and the core extracted (its finger groups,
tools/core_cells.py). Since the balun is drawn, a `signoff sim` run of signoff/elm.toml
carries the extracted balun, whose devices are renumbered; such a source folder is refused.

Run: python3 tools/joint_decks.py SOURCE_FOLDER DEST_FOLDER CONTROL [CHANGE ...]
then `ngspice -b run.sp` in DEST_FOLDER, and for an `iip3` copy
python3 tools/joint_decks.py --read DEST_FOLDER: the split at the lower level
with every IM3 slope printed beside it, since a sensitivity is still read where
a node's slope leaves 3 +- 0.3 (the bench itself prints no figure there).
"""
import math
import os
import re
import shutil
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from tools.core_cells import block, fingers  # noqa: E402

CORE = "xa.xdut.xopen.xcore."
BALUN = "xa.xdut.xopen.xbalun."


def _m(line):
    m = re.search(r"\bm=([0-9.eE+-]+)", line.split(";")[0])
    return float(m.group(1)) if m else 1.0


def _scale_m(line, factor):
    body, semi, comment = line.rstrip("\n").partition(";")
    m = re.search(r"\bm=([0-9.eE+-]+)", body)
    if m:
        body = body[:m.start(1)] + f"{float(m.group(1)) * factor:.6g}" + body[m.end(1):]
    else:
        body = body.rstrip() + f" m={factor:.6g}" + (" " if semi else "")
    return body + semi + comment + "\n"


# the balun's devices each edit moves; every one must be there once
TIMES_K = ("XMsk", "XMcg", "XMrt", "XMcs", "XCcg", "XCcs", "XCret", "XRLp", "XRLn")
DEGENERATION = ("XReg", "XRes")
BYPASS = ("XCeg", "XCes")
CS_REPLICA = ("XRrc0", "XRrch")
CG_REPLICA = "XRrg6"


def balun_lines(lines, names):
    """{name: index} of the named devices in elm_balun; each must be there once."""
    start, end = block(lines, "elm_balun")
    at = {}
    for i in range(start, end):
        at.setdefault(lines[i].split()[0] if lines[i].strip() else "", []).append(i)
    for name in names:
        if len(at.get(name, [])) != 1:
            raise SystemExit(f"joint_decks: {name} not found once in elm_balun")
    return {name: at[name][0] for name in names}


def require_balun_schematic(lines):
    """Refuse a netlist whose balun is not its schematic (an extracted one renumbers XMcg)."""
    start, end = block(lines, "elm_balun")
    if not any(lines[i].split()[:1] == ["XMcg"] for i in range(start, end)):
        raise SystemExit("joint_decks: runs on the balun's schematic only, and elm_balun here "
                         "has no XMcg (extracted)")


def change_balun(lines, k, d):
    at = balun_lines(lines, TIMES_K + DEGENERATION + BYPASS + CS_REPLICA + (CG_REPLICA,))
    # the replicas carry I_u, the degenerations the sides' currents (counts of NU):
    # the CS's source drop is m(XMcs)/m(XRes) I_u RU, one RU of the replica each;
    # the CG's is m(XMsk)/m(XReg) I_u RU
    cs_drop = _m(lines[at["XMcs"]]) / _m(lines[at["XRes"]])
    if abs(cs_drop - len(CS_REPLICA)) > 1e-9:
        raise SystemExit(f"joint_decks: the CS's source drop is {cs_drop:g} RU, "
                         f"its replica {len(CS_REPLICA)} RU")
    cg_drop = _m(lines[at["XMsk"]]) / _m(lines[at["XReg"]])
    for name in TIMES_K:
        lines[at[name]] = _scale_m(lines[at[name]], k)
    # each degeneration's R times D/K (its parallel count times K/D) and its bypass's C times
    # K/D: the same factor on m
    for name in DEGENERATION + BYPASS:
        lines[at[name]] = _scale_m(lines[at[name]], k / d)
    for name in CS_REPLICA:
        # the CS's source drop times D: its replica's RU times D
        lines[at[name]] = _scale_m(lines[at[name]], 1 / d)
    # the CG's gate replica: (D - 1) times the CG's source drop more, so the sink keeps its V_DS
    i = at[CG_REPLICA]
    lines[i] = _scale_m(lines[i], 1 / (1 + cg_drop * (d - 1)))
    return lines


def change_bypass(lines, f):
    at = balun_lines(lines, BYPASS)
    for name in BYPASS:
        lines[at[name]] = _scale_m(lines[at[name]], f)
    return lines


def change_load(lines, r):
    start, end = block(lines, "elm_balun")
    lines[end:end] = [f"Cxload in xload 100p\n", f"Rxload xload vss {r:g}\n"]
    return lines


def change_pair(lines, c, n):
    for i in fingers(lines, "Mh"):
        lines[i] = _scale_m(lines[i], c)
    for i in fingers(lines, "Mn"):
        lines[i] = _scale_m(lines[i], n)
    return lines


def change_rl(lines, f):
    start, end = block(lines, "elm_core")
    hits = [i for i in range(start, end) if re.match(r"X\S+ x xtc_xl vss sky130_fd_pr__res_high_po_2p85 ", lines[i])]
    if len(hits) != 1:
        raise SystemExit(f"joint_decks: R_L not found once in elm_core ({len(hits)})")
    i = hits[0]
    length = float(re.search(r"l=([0-9.]+)", lines[i]).group(1))
    lines[i] = re.sub(r"l=[0-9.]+", f"l={length * f:.4g}", lines[i])
    return lines


def change_rf(lines, f):
    start, end = block(lines, "elm_core")
    hits = [i for i in range(start, end)
            if re.match(r"X\S+ xbuf_nf \S+ vss sky130_fd_pr__res_high_po_2p85 ", lines[i])]
    if len(hits) != 4:
        raise SystemExit(f"joint_decks: the R_F array's four units not found ({len(hits)})")
    for i in hits:
        length = float(re.search(r"l=([0-9.]+)", lines[i]).group(1))
        lines[i] = re.sub(r"l=[0-9.]+", f"l={length * f:.4g}", lines[i])
    return lines


def change_cin(lines, c):
    start, end = block(lines, "elm_core")
    lines[end:end] = [f"Cxwire in vss {c:g}\n"]
    return lines


def _sum(names, probe):
    return " + ".join(f"@m.{CORE}{x.lower()}.{probe}" for x in names)


def op_control(cells):
    mn, mp, mh = ([cells[i].split()[0] for i in fingers(cells, g)] for g in ("Mn", "Mp", "Mh"))
    nmod, pmod = "msky130_fd_pr__nfet_01v8_lvt", "msky130_fd_pr__pfet_01v8_lvt"
    lets = [
        "let vdd_ip = v(xa.vdd) - v(xa.vss)",
        f"let v_gs_mn = v({CORE}xtc_gn) - v(xa.vss)",
        f"let v_x = v({CORE}x)",
        f"let v_hs = v({CORE}xtc_hs)",
        f"let v_gp = v({CORE}xtc_gp)",
        f"let gm_n = {_sum(mn, nmod + '[gm]')}",
        f"let gds_n = {_sum(mn, nmod + '[gds]')}",
        f"let gm_p = {_sum(mp, pmod + '[gm]')}",
        f"let gds_p = {_sum(mp, pmod + '[gds]')}",
        f"let id_mh = {_sum(mh, pmod + '[id]')}",
        f"let vdsat_mp = abs(@m.{CORE}{mp[0].lower()}.{pmod}[vdsat])",
        f"let vdsat_mh = abs(@m.{CORE}{mh[0].lower()}.{pmod}[vdsat])",
        f"let vsd_mp = v({CORE}xtc_hs) - v({CORE}x)",
        f"let vsd_mh = v(xa.vdd) - v({CORE}xtc_hs)",
        f"let gm_cg = @m.{BALUN}xmcg.{nmod}[gm]",
        f"let gmb_cg = @m.{BALUN}xmcg.{nmod}[gmbs]",
        f"let id_cg = @m.{BALUN}xmcg.{nmod}[id]",
        f"let id_cs = @m.{BALUN}xmcs.{nmod}[id]",
        f"let v_cga = v({BALUN}cga)",
        f"let v_scg = v({BALUN}scg)",
        f"let v_ret = v({BALUN}ret)",
        "let r_eg = (v_scg - v_cga)/id_cg",
        f"let v_fb = v(xa.xdut.xopen.fb)",
        "let idd_ma = 1e3*i(v.xa.xs.vidd)",
        "let stack_sum = v_gs_mn + vdsat_mp + 0.1 + vdsat_mh + 0.05",
    ]
    names = [ln.split()[1] for ln in lets]
    return ("set num_threads=1\nop\n" + "\n".join(lets) + "\n"
            + "\n".join(f"print {n}" for n in names) + "\n")


def read_split(folder):
    """The iip3 split at the lower level, each node's worst IM3 slope beside it."""
    from elm.data import read_wrdata
    from elm.iip3 import iip3_sides, stage_iip3_sides_dbm
    from elm.post import iip3_levels

    runs = [read_wrdata(os.path.join(folder, f"iip3_{i}.dat")) for i in (1, 2)]
    levels = iip3_levels(runs)
    sides, slopes = {}, {}
    for node, pair in levels.items():
        (p1, a1), (p2, a2) = sorted(pair, key=lambda x: x[0])
        sides[node] = iip3_sides(p1, a1["lo"], a1["hi"], a1["im_lo"], a1["im_hi"])
        slopes[node] = max((20 * math.log10(a2[s] / a1[s]) / (p2 - p1) for s in ("im_lo", "im_hi")),
                           key=lambda v: abs(v - 3))
    fig = {"whole_dbm": min(sides["out"]), "core_dbm": min(sides["fb"]),
           "cg_dbm": stage_iip3_sides_dbm(sides["outp"], sides["fb"]),
           "cs_dbm": stage_iip3_sides_dbm(sides["outn"], sides["fb"])}
    fig.update({f"slope_{n}": v for n, v in slopes.items()})
    return fig


def main(argv):
    if argv[:1] == ["--read"]:
        for name, value in read_split(argv[1]).items():
            print(f"{name} = {value:.3f}")
        return 0
    if len(argv) < 3:
        raise SystemExit(__doc__)
    src, dest, control, *changes = argv
    if os.path.exists(dest):
        shutil.rmtree(dest)
    shutil.copytree(src, dest, ignore=shutil.ignore_patterns("*.dat", "*.raw"))
    with open(os.path.join(dest, "cells.spice")) as f:
        cells = f.readlines()
    require_balun_schematic(cells)
    for change in changes:
        kind, _, args = change.partition(":")
        kw = {k: float(v) for k, v in (a.split("=") for a in args.split(",") if a)}
        cells = {"balun": change_balun, "bypass": change_bypass, "load": change_load,
                 "pair": change_pair, "rl": change_rl, "rf": change_rf,
                 "cin": change_cin}[kind](cells, **kw)
    with open(os.path.join(dest, "cells.spice"), "w") as f:
        f.writelines(cells)
    with open(os.path.join(dest, "change.txt"), "w") as f:
        f.write(" ".join(changes or ["none"]) + "\n")
    if control == "op":
        with open(os.path.join(dest, "run.sp")) as f:
            text = f.read()
        text = re.sub(r"\.control\n.*?\.endc\n", ".control\n" + op_control(cells) + ".endc\n",
                      text, flags=re.S)
        with open(os.path.join(dest, "run.sp"), "w") as f:
            f.write(text)
    print(f"joint_decks: {dest} ({control}; {' '.join(changes) or 'as run'})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
