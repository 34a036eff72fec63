"""NF and IIP3 judged together: the joint study on the model (doc/nf_reach.md).

Each candidate point moves the knobs below from the circuit as it stands, and
the study judges it on five figures at once:

  NF      the model's NF at ss_hot, code 01, the highest over 0.2-1 GHz
  S11     the model's S11 at ff_hot, the highest over 0.2-0.8 GHz
  IIP3    at ss_cold and ss_hot, 1/whole = 1/core + (1/CG + 1/CS)/2 in mW, each part
          scaled from the transistors' sensitivities (tools/nf_reach_data.toml)
  stack   x + V_DSAT(Mp) + 0.1 V + V_DSAT(Mh) + 0.05 V against the supply, ss_hot_rclow
  power   at tt

The knobs:

  s    pair size: gm_n, gm_p, g_o, C_M and C_x times s, C_in (less the 0.1 pF wire
       on rfin) times s, the stack current times s at the same density
  c    pair current at fixed gm: the head Mh times c with Mn narrowed; gm, g_o, the
       current and the stack from the operating points at c = 1 and 1.25
  r    R_L times r
  k, d the balun's current times k at the same densities, its degeneration gm R times d,
       the bypass capacitors across the degenerations times k/d so each bypass's zero
       stays where it is: its noise, the CG's input resistance
       R_CG = (d R_eg + 1/(gm + gmb))/k that loads fb (the follower's r_o and a_sf with
       it; R_eg the DC figure, the bypass aside), and each side's intercept
  dc   the movable input wiring taken off C_in

and at every point each code's R_F is scaled by (1 + A_new)/(1 + A) at 200 MHz, so
the input resistance stays where it is (the designer's rematch).

The model's NF and S11 are held to the transistors at the unchanged point: each
figure is the model's change added to the transistors' figure there. The core's
intercept moves with fb's swing (the pin-to-fb gain, from the model), with the
pair's current, and with the balun as its own runs moved it (its load on fb,
R_CG alone, is measured too and shown beside them); each side's intercept at fb
moves with the balun's current and degeneration, and falls at the pin as fb
swings more.
Run: make reach
"""
import argparse
import copy
import math
import os
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from elm import MeasurementError, model  # noqa: E402

WIRE_C = 0.1e-12     # Cw_rfin in design/lna.spice: the part of C_in that no scale moves
DATA = os.path.join(ROOT, "tools", "nf_reach_data.toml")
MODEL_RUN = os.path.join(ROOT, "build", "reach", "{corner}", "spec", "model", "{corner}", "params.json")
IIP3_CORNERS = ("ss_cold", "ss_hot")
MODEL_CORNERS = ("ss_cold", "ss_hot", "ff_hot")
STACK_CORNER = "ss_hot_rclow"
POWER_CORNER = "tt"

# the aims: the specification's limits with the margin a redraw keeps
NF_AIM_DB = 3.9
S11_AIM_DB = -11.0
IIP3_AIM_DBM = -11.5
POWER_MAX_MW = 26.0
NF_LIMIT_DB = 4.0
IIP3_LIMIT_DBM = -12.0

# the scratch changes the data file must hold (tools/joint_decks.py's names)
PAIR = "pair:c=1.25,n=0.68"
RL = "rl:f=1.5"
LOAD = "load:r=380"
BALUN_K = ("balun:k=1.3333,d=1", "balun:k=1.5,d=1")
BALUN_D = "balun:k=1.3333,d=1.3"

GRID = {
    "s": (1.0, 1.2, 1.4),
    "c": (1.0, 1.25),
    "r": (0.75, 1.0, 1.5),
    "k": (1.0, 1.3333, 1.5),
    "d": (1.0, 1.3),
    "dc": (0.0, 0.14e-12),
}


class StudyError(MeasurementError):
    """A sensitivity file that is missing, garbled or short of a run."""


# ---- the IIP3 rule ---------------------------------------------------------

def whole_iip3_dbm(core_dbm, cg_dbm, cs_dbm):
    """1/whole = 1/core + (1/CG + 1/CS)/2, every part in mW at the pin."""
    def mw(dbm):
        return 10 ** (dbm / 10)
    return 10 * math.log10(1 / (1 / mw(core_dbm) + (1 / mw(cg_dbm) + 1 / mw(cs_dbm)) / 2))


# ---- the data file ---------------------------------------------------------

IIP3_KEYS = ("whole_dbm", "core_dbm", "cg_dbm", "cs_dbm", "slope_fb")
OP_KEYS = ("vdd_ip", "v_gs_mn", "vdsat_mp", "vdsat_mh", "gm_n", "gm_p", "gds_n", "gds_p",
           "id_mh", "gm_cg", "gmb_cg", "r_eg", "idd_ma")
NOISE_KEYS = ("nf_max_db", "f1_blk_balun")


def parse_change(text):
    """'balun:k=1.5,d=1' -> ('balun', {'k': 1.5, 'd': 1.0}); 'none' -> ('none', {})."""
    kind, _, args = text.partition(":")
    try:
        return kind, {k: float(v) for k, v in (a.split("=") for a in args.split(",") if a)}
    except ValueError:
        raise StudyError(f"sensitivities: unreadable change {text!r}") from None


def _entries(data, section, keys):
    rows = data.get(section)
    if not isinstance(rows, list) or not rows:
        raise StudyError(f"sensitivities: no [[{section}]] entries")
    table = {}
    for row in rows:
        for key in ("corner", "change", "run") + keys:
            if key not in row:
                raise StudyError(f"sensitivities: a [[{section}]] entry has no {key}")
        for key in keys:
            v = row[key]
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
                raise StudyError(f"sensitivities: {section} {row['corner']} {row['change']}: "
                                 f"{key} is not a finite number: {v!r}")
        parse_change(row["change"])
        table[(row["corner"], row["change"])] = row
    return table


def read_data(path=DATA):
    """The transistor figures the study reads; every run it needs must be there."""
    if not os.path.isfile(path):
        raise StudyError(f"missing sensitivity file: {path}")
    try:
        with open(path, "rb") as f:
            data = tomllib.load(f)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
        raise StudyError(f"garbled sensitivity file {path}: {err}") from None
    out = {"iip3": _entries(data, "iip3", IIP3_KEYS), "op": _entries(data, "op", OP_KEYS),
           "noise": _entries(data, "noise", NOISE_KEYS)}
    # the study's own checks against the transistors, printed beside it
    out["check"] = list(_entries(data, "check", ("s11_max_db", "s11_base_db")).values()) \
        if "check" in data else []
    out["confirm"] = data.get("confirm", [])
    out["source"] = data.get("source", {})
    for key in ("commit", "date", "circuit"):
        if not isinstance(out["source"].get(key), str) or not out["source"][key]:
            raise StudyError(f"sensitivities: [source] has no {key}")
    for entry in out["confirm"]:
        for key in ("corner", "bench", "change", "run", "date") + tuple(GRID):
            if key not in entry:
                raise StudyError(f"sensitivities: a [[confirm]] entry has no {key}")
    need = [("iip3", c, ch) for c in IIP3_CORNERS
            for ch in ("none", RL, LOAD, PAIR, BALUN_D) + BALUN_K]
    need += [("op", c, ch) for c in MODEL_CORNERS + (STACK_CORNER, POWER_CORNER)
             for ch in ("none", PAIR)]
    need += [("op", POWER_CORNER, BALUN_K[1])]
    need += [("noise", "ss_hot", ch) for ch in ("none", BALUN_K[0], BALUN_D)]
    need += [("transistors", "", "")]
    for section, corner, change in need:
        if section == "transistors":
            t = data.get("transistors", {})
            for key in ("nf_ss_hot_db", "s11_ff_hot_db"):
                if not isinstance(t.get(key), (int, float)) or not math.isfinite(t[key]):
                    raise StudyError(f"sensitivities: [transistors] has no finite {key}")
            out["transistors"] = t
        elif (corner, change) not in out[section]:
            raise StudyError(f"sensitivities: no {section} run at {corner} with {change}")
    return out


# ---- moving the model's parameters -----------------------------------------

def moved(p, s=1.0, r=1.0, b=1.0, gm_n=1.0, gm_p=1.0, go=1.0, ro=1.0, dc=0.0, rematch=True):
    """The parameters with the pair scaled by s, its gm and g_o by the current's factors,
    R_L by r, the balun's noise by b, the follower's r_o and a_sf by ro (fb's load),
    C_in less dc, and R_F rematched."""
    q = copy.deepcopy(p)
    a0 = abs(model.loop_gain(p, 200e6))
    for key in ("gm_n", "gm_p", "g_o", "c_m", "c_x"):
        q[key] = p[key] * s
    q["gm_n"] *= gm_n
    q["gm_p"] *= gm_p
    q["g_o"] *= go
    q["c_in"] = (p["c_in"] - WIRE_C) * s + WIRE_C - dc
    q["r_l"] = p["r_l"] * r
    for key in ("s_eb", "s_ib"):
        q[key] = p[key] * b
    q["r_o"] = p["r_o"] * ro
    q["a_sf"] = p["a_sf"] * ro
    if rematch:
        a1 = abs(model.loop_gain(q, 200e6))
        for code in q["codes"]:
            q["codes"][code]["r_f"] = p["codes"][code]["r_f"] * (1 + a1) / (1 + a0)
    return model.check_params(q)


def fb_gain_db(p, f=500e6):
    """The gain from the pin to fb at f: how far fb swings per pin volt."""
    r = model.solve(p, f, v_s=1.0)
    return 20 * math.log10(abs(r["v_b"] / r["v_pin"]))


def db(x):
    return 20 * math.log10(x)


def _interp(x, x0, y0, x1, y1):
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


class Corner:
    """One corner's transistor figures, read as the factors each knob moves."""

    def __init__(self, data, corner, params=None):
        self.op0 = data["op"][(corner, "none")]
        self.op_pair = data["op"][(corner, PAIR)]
        self.c_pair = parse_change(PAIR)[1]["c"]
        self.params = params
        self.r_cg0 = self.r_cg(1.0, 1.0)

    def r_cg(self, k, d):
        """The CG's input resistance (d R_eg + 1/(gm + gmb))/k."""
        o = self.op0
        return (d * o["r_eg"] + 1 / (o["gm_cg"] + o["gmb_cg"])) / k

    def ro_factor(self, r_cg):
        """r_o (and a_sf) of the follower with fb loaded by r_cg instead of r_cg0."""
        r_o = self.params["r_o"]
        return 1 / (1 / r_o - 1 / self.r_cg0 + 1 / r_cg) / r_o

    def pair(self, c, key):
        """A pair quantity at head scale c against c = 1, interpolated between the two runs."""
        return _interp(c, 1.0, 1.0, self.c_pair, self.op_pair[key] / self.op0[key])

    def pair_factors(self, c):
        gds = self.op0["gds_n"] + self.op0["gds_p"]
        gds_c = self.op_pair["gds_n"] + self.op_pair["gds_p"]
        return {"gm_n": self.pair(c, "gm_n"), "gm_p": self.pair(c, "gm_p"),
                "go": _interp(c, 1.0, 1.0, self.c_pair, gds_c / gds)}

    def current(self, c):
        return self.pair(c, "id_mh")

    def stack_margin_mv(self, c):
        """vdd - (x + V_DSAT(Mp) + 0.1 + V_DSAT(Mh) + 0.05), interpolated in c."""
        def total(o):
            return o["v_gs_mn"] + o["vdsat_mp"] + 0.1 + o["vdsat_mh"] + 0.05
        margin0 = self.op0["vdd_ip"] - total(self.op0)
        margin1 = self.op_pair["vdd_ip"] - total(self.op_pair)
        return 1e3 * _interp(c, 1.0, margin0, self.c_pair, margin1)


def balun_noise_factor(data, k, d):
    """The balun's noise densities times 1/k (k copies in parallel), times the measured
    rise with degeneration (noise bench, ss_hot, balun part of F-1 at 500 MHz)."""
    shares = data["noise"]
    rise = shares[("ss_hot", BALUN_D)]["f1_blk_balun"] / shares[("ss_hot", BALUN_K[0])]["f1_blk_balun"]
    d_run = parse_change(BALUN_D)[1]["d"]
    return rise ** (math.log(d) / math.log(d_run)) / k


def run_factors(corner, change):
    """moved()'s arguments for one scratch change as it was run (R_F not rematched),
    and the change of fb's load, in dB of R_CG."""
    kind, kw = parse_change(change)
    args, load_db = {"rematch": False}, 0.0
    if kind == "rl":
        args["r"] = kw["f"]
    elif kind == "load":
        r_cg = 1 / (1 / corner.r_cg0 + 1 / kw["r"])
        args["ro"], load_db = corner.ro_factor(r_cg), db(r_cg / corner.r_cg0)
    elif kind == "pair":
        args.update(corner.pair_factors(kw["c"]))
    elif kind == "balun":
        r_cg = corner.r_cg(kw["k"], kw["d"])
        args["ro"], load_db = corner.ro_factor(r_cg), db(r_cg / corner.r_cg0)
    return args, load_db


class Intercepts:
    """One corner's IIP3 parts as functions of the knobs, from the scratch runs."""

    def __init__(self, data, corner_name, params):
        self.corner = Corner(data, corner_name, params)
        runs = data["iip3"]
        self.base = runs[(corner_name, "none")]
        g0 = fb_gain_db(params)

        def step(change):
            args, load_db = run_factors(self.corner, change)
            swing = fb_gain_db(moved(params, **args)) - g0
            return runs[(corner_name, change)], swing, load_db

        def core_change(run):
            return run["core_dbm"] - self.base["core_dbm"]

        # the core: d(core) = S_swing dG + S_load dL + S_current dI, one unknown a run
        self.steps = {ch: step(ch) for ch in (RL, LOAD, PAIR) + BALUN_K + (BALUN_D,)}
        run, swing, _ = self.steps[RL]
        self.s_swing = core_change(run) / swing
        run, swing, load_db = self.steps[LOAD]
        self.s_load = (core_change(run) - self.s_swing * swing) / load_db
        run, swing, _ = self.steps[PAIR]
        self.current_db = db(self.corner.current(self.corner.c_pair))
        self.s_current = (core_change(run) - self.s_swing * swing) / self.current_db

        # the balun's own runs: the core less its swing term, and each side at fb (its
        # pin figure plus fb's swing); piecewise in k at equal degeneration, a slope in d
        def balun_terms(run, swing):
            return {"core": core_change(run) - self.s_swing * swing,
                    "cg": run["cg_dbm"] + swing, "cs": run["cs_dbm"] + swing}

        self.balun_k = [(1.0, {"core": 0.0, "cg": self.base["cg_dbm"], "cs": self.base["cs_dbm"]})]
        for change in BALUN_K:
            run, swing, _ = self.steps[change]
            self.balun_k.append((parse_change(change)[1]["k"], balun_terms(run, swing)))
        run, swing, _ = self.steps[BALUN_D]
        kw = parse_change(BALUN_D)[1]
        at_k = self.balun(kw["k"], 1.0)
        self.s_degeneration = {part: (value - at_k[part]) / db(kw["d"])
                               for part, value in balun_terms(run, swing).items()}

    def balun(self, k, d):
        """The core's balun term and each side at fb, for the balun at k and d."""
        points = self.balun_k
        for (k0, y0), (k1, y1) in zip(points, points[1:]):
            if k <= k1 or (k1, y1) == points[-1]:
                out = {part: _interp(k, k0, y0[part], k1, y1[part]) for part in y0}
                break
        if d != 1.0:
            out = {part: out[part] + self.s_degeneration[part] * db(d) for part in out}
        return out

    def parts(self, swing_db, current_db, k, d):
        """(core, CG, CS) at the pin for fb's swing, the pair's current (dB) and the balun."""
        terms = self.balun(k, d)
        core = (self.base["core_dbm"] + self.s_swing * swing_db + terms["core"]
                + self.s_current * current_db)
        return core, terms["cg"] - swing_db, terms["cs"] - swing_db


# ---- the study ---------------------------------------------------------------

def point_params(p, corner, point, data):
    """The model's parameters at one corner for one candidate point."""
    s, c, r, k, d, dc = (point[key] for key in ("s", "c", "r", "k", "d", "dc"))
    args = corner.pair_factors(c)
    args["ro"] = corner.ro_factor(corner.r_cg(k, d))
    return moved(p, s=s, r=r, b=balun_noise_factor(data, k, d), dc=dc, **args)


def judge(point, params, data, intercepts, power0_mw):
    """Every figure of one candidate point and the aims it misses."""
    fig = {}
    base_nf = model.figures(params["ss_hot"])["nf_max_db"]
    base_s11 = model.figures(params["ff_hot"])["s11_max_db"]
    corners = {c: Corner(data, c, params.get(c)) for c in MODEL_CORNERS + (STACK_CORNER, POWER_CORNER)}
    q = {c: point_params(params[c], corners[c], point, data) for c in MODEL_CORNERS}
    fig["nf_db"] = (data["transistors"]["nf_ss_hot_db"]
                    + model.figures(q["ss_hot"])["nf_max_db"] - base_nf)
    fig["s11_db"] = (data["transistors"]["s11_ff_hot_db"]
                     + model.figures(q["ff_hot"])["s11_max_db"] - base_s11)
    for c in IIP3_CORNERS:
        icpt = intercepts[c]
        swing = fb_gain_db(q[c]) - fb_gain_db(params[c])
        current_db = db(icpt.corner.current(point["c"]))
        parts = icpt.parts(swing, current_db, point["k"], point["d"])
        fig[f"core_{c}"], fig[f"cg_{c}"], fig[f"cs_{c}"] = parts
        fig[f"iip3_{c}"] = whole_iip3_dbm(*parts)
    fig["stack_mv"] = corners[STACK_CORNER].stack_margin_mv(point["c"])
    tt = corners[POWER_CORNER]
    op_tt, op_balun = tt.op0, data["op"][(POWER_CORNER, BALUN_K[1])]
    k_run = parse_change(BALUN_K[1])[1]["k"]
    balun_ma = (op_balun["idd_ma"] - op_tt["idd_ma"]) / (k_run - 1)
    stack_ma = 1e3 * op_tt["id_mh"]
    fig["power_mw"] = power0_mw + op_tt["vdd_ip"] * (
        (point["s"] * tt.current(point["c"]) - 1) * stack_ma + (point["k"] - 1) * balun_ma)
    misses = []
    if fig["nf_db"] > NF_AIM_DB:
        misses.append("NF")
    if fig["s11_db"] > S11_AIM_DB:
        misses.append("S11")
    for c in IIP3_CORNERS:
        if fig[f"iip3_{c}"] < IIP3_AIM_DBM:
            misses.append(f"IIP3 {c}")
    if fig["stack_mv"] < 0:
        misses.append("stack")
    if fig["power_mw"] > POWER_MAX_MW:
        misses.append("power")
    fig["misses"] = misses
    fig["shortfall"] = (max(0.0, fig["nf_db"] - NF_AIM_DB) + max(0.0, fig["s11_db"] - S11_AIM_DB)
                        + sum(max(0.0, IIP3_AIM_DBM - fig[f"iip3_{c}"]) for c in IIP3_CORNERS))
    return fig


def points(grid=GRID):
    keys = list(grid)
    out = [{}]
    for key in keys:
        out = [dict(p, **{key: v}) for p in out for v in grid[key]]
    return out


def study(params, data, grid=GRID):
    intercepts = {c: Intercepts(data, c, params[c]) for c in IIP3_CORNERS}
    power0 = data["op"][(POWER_CORNER, "none")]["idd_ma"] * data["op"][(POWER_CORNER, "none")]["vdd_ip"]
    rows = [(pt, judge(pt, params, data, intercepts, power0)) for pt in points(grid)]
    # hard constraints first, then the fewest aims missed, then the least shortfall
    rows.sort(key=lambda row: (("stack" in row[1]["misses"]) + ("power" in row[1]["misses"]),
                               len(row[1]["misses"]), row[1]["shortfall"]))
    return rows, intercepts


def load_params(pattern):
    """{corner: parameters} of the `model` bench at the corners the study needs."""
    return {c: model.read_params(pattern.format(corner=c)) for c in MODEL_CORNERS}


# ---- the document --------------------------------------------------------------

def knob_text(pt):
    return (f"| {pt['s']:g} | {pt['c']:g} | {pt['r']:g} | {pt['k']:.2f} | {pt['d']:g} | "
            f"{pt['dc'] * 1e12:.2f} |")


def knob_words(pt):
    return (f"s {pt['s']:g}, c {pt['c']:g}, r {pt['r']:g}, k {pt['k']:.2f}, d {pt['d']:g}, "
            f"dc {pt['dc'] * 1e12:.2f} pF")


def figure_text(fig):
    return (f" {fig['nf_db']:.2f} | {fig['s11_db']:.1f} | {fig['iip3_ss_cold']:.2f} | "
            f"{fig['iip3_ss_hot']:.2f} | {fig['stack_mv']:+.0f} | {fig['power_mw']:.1f} | "
            f"{', '.join(fig['misses']) or 'none'} |")


def checks(params, data):
    """The model's change against the transistors' at the runs that changed the balun alone."""
    rows = []
    corner = Corner(data, "ss_hot", params["ss_hot"])
    base_nf = model.figures(params["ss_hot"])["nf_max_db"]
    noise0 = data["noise"][("ss_hot", "none")]["nf_max_db"]
    for (c, change), run in sorted(data["noise"].items()):
        if change == "none":
            continue
        k, d = (parse_change(change)[1][key] for key in ("k", "d"))
        q = moved(params["ss_hot"], b=balun_noise_factor(data, k, d),
                  ro=corner.ro_factor(corner.r_cg(k, d)), rematch=False)
        rows.append((f"NF at ss_hot (dB), balun {change.split(':')[1]}",
                     model.figures(q)["nf_max_db"] - base_nf, run["nf_max_db"] - noise0,
                     f"`noise` deck, scratch copy, {run['date']}"))
    for run in data.get("check", []):
        c, change = run["corner"], run["change"]
        kw = parse_change(change)[1]
        cor = Corner(data, c, params[c])
        q = moved(params[c], b=balun_noise_factor(data, kw["k"], kw["d"]),
                  ro=cor.ro_factor(cor.r_cg(kw["k"], kw["d"])), rematch=False)
        rows.append((f"S11 at {c} (dB), balun {change.split(':')[1]}",
                     model.figures(q)["s11_max_db"] - model.figures(params[c])["s11_max_db"],
                     run["s11_max_db"] - run["s11_base_db"], f"`ac` deck, scratch copy, {run['date']}"))
    return rows


def tree_state(commit):
    """Whether the circuit and its benches in this tree are those of the data's commit."""
    try:
        out = subprocess.run(["git", "diff", "--stat", commit, "--", "design", "layout", "benches"],
                             cwd=ROOT, capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.SubprocessError) as err:
        return f"whether this tree's design, layout and benches are those of {commit} was not checked ({err})"
    if out.returncode != 0:
        return (f"whether this tree's design, layout and benches are those of {commit} could not be "
                f"checked (git: {out.stderr.strip()})")
    if out.stdout.strip():
        return (f"this tree's design, layout or benches differ from {commit} "
                "(git diff), so the model bench and the transistor figures are not of one circuit")
    return f"this tree's design, layout and benches are those of {commit} (git diff empty)"


def pair_gm(data, change, corner="ss_cold"):
    op = data["op"][(corner, change)]
    return 1e3 * (op["gm_n"] + op["gm_p"])


def slope_words(data):
    """fb's IM3 slope over the iip3 runs at each corner, and the runs past 3 +- 0.3 dB/dB."""
    words = []
    for c in IIP3_CORNERS:
        slopes = [run["slope_fb"] for (corner, _), run in data["iip3"].items() if corner == c]
        out = sum(abs(v - 3) > 0.3 for v in slopes)
        words.append(f"At {c} it sits at {min(slopes):.2f}-{max(slopes):.2f} dB/dB"
                     + (f", {out} of {len(slopes)} runs past 3 +- 0.3, where the bench prints no core "
                        "figure; the study reads them at the lower level all the same." if out else
                        f", every run within 3 +- 0.3."))
    return " ".join(words)


def document(rows, intercepts, params, data, args):
    best_pt, best = rows[0]
    met = [r for r in rows if not r[1]["misses"]]
    source = data["source"]
    base = {c: intercepts[c].base for c in IIP3_CORNERS}
    lines = [
        "# NF and IIP3 together: the joint study",
        "",
        "On the unchanged circuit the transistors read NF "
        f"{data['transistors']['nf_ss_hot_db']:.2f} dB at ss_hot (aim {NF_AIM_DB}, limit {NF_LIMIT_DB}),",
        f"IIP3 {base['ss_cold']['whole_dbm']:.2f} dBm at ss_cold and {base['ss_hot']['whole_dbm']:.2f} dBm at "
        f"ss_hot (aim {IIP3_AIM_DBM}, limit {IIP3_LIMIT_DBM:g}) and S11",
        f"{data['transistors']['s11_ff_hot_db']:.2f} dB at ff_hot (the runs below). Each single repair",
        "spends what the other row needs. A larger balun lowers its noise but loads fb and",
        "lowers the core's intercept, more pair current competes for the stack's few millivolts",
        "at ss_hot_rclow, and both spend the same power at tt. This study judges every",
        "candidate point on all of them at once, so you can see which point, if any, holds",
        f"NF <= {NF_AIM_DB} dB and IIP3 >= {IIP3_AIM_DBM} dBm with S11, the stack and the power kept.",
        "",
        "It is generated by `make reach` (tools/nf_reach.py) from two inputs:",
        "",
        "- the `model` bench's parameters at ss_cold, ss_hot and ff_hot, written by",
        "  `signoff sim signoff/elm.toml model --corner C --samples 0 --out build/reach/C`",
        f"  ({os.path.relpath(args.model, ROOT)}), core extracted,",
        "- the transistor figures in tools/nf_reach_data.toml: scratch copies of the benches'",
        "  decks (tools/joint_decks.py) with one part changed, extracted core, each entry naming",
        "  its run.",
        "",
        f"The transistor figures were all taken on commit {source['commit']} ({source['date']}):",
        f"{source['circuit']}. Every entry names its run. When this file was written,",
        f"{tree_state(source['commit'])}.",
        "The circuit is signed off by its whole run (README), not by this study.",
        "",
        "## How a point is judged",
        "",
        "| figure | corner | aim | source |",
        "|---|---|---|---|",
        f"| NF, highest over 0.2-1 GHz, code 01 | ss_hot | <= {NF_AIM_DB} dB | model |",
        f"| S11, highest over 0.2-0.8 GHz | ff_hot | <= {S11_AIM_DB:g} dB | model |",
        f"| IIP3 at the pin | ss_cold, ss_hot | >= {IIP3_AIM_DBM} dBm | transistor sensitivities, model swing |",
        "| stack: V_DD - (x + V_DSAT(Mp) + 0.1 V + V_DSAT(Mh) + 0.05 V) | ss_hot_rclow | >= 0 mV | transistor operating points |",
        f"| power | tt | <= {POWER_MAX_MW:g} mW | transistor operating points |",
        "",
        "NF and S11 are the model's change from the unchanged circuit added to the transistors'",
        f"figure there ({data['transistors']['nf_ss_hot_db']:.2f} dB and "
        f"{data['transistors']['s11_ff_hot_db']:.2f} dB, `{data['transistors']['nf_run']}` and",
        f"`{data['transistors']['s11_run']}`, extracted), because the model reads",
        f"{model.figures(params['ss_hot'])['nf_max_db']:.2f} dB and "
        f"{model.figures(params['ff_hot'])['s11_max_db']:.2f} dB there.",
        "IIP3 follows 1/whole = 1/core + (1/CG + 1/CS)/2 in mW. The core's part moves as",
        "",
        "    core = core_0 + S_swing dG + B(k, d) + S_current dI",
        "",
        "where dG is the change of the gain from the pin to fb at 500 MHz (model) and dI the",
        "pair's current in dB. B(k, d) is what the balun's own runs did to the core beyond the",
        "swing: piecewise in the balun's current between the runs, with a slope in its",
        "degeneration. Each side's intercept at fb moves the same way, and its pin figure falls",
        "by dG. The CG's input resistance alone (a linear load on fb, S_load) explains only",
        "part of B, because the CG's input current is itself nonlinear and adds to fb's IM3;",
        "the checks below show both. The pair's size and C_in act through dG alone, which no",
        "run has checked.",
        "",
        "## Sensitivities (transistors, extracted core)",
        "",
        "Each scratch run changes one part; the `iip3` figures are the bench's split at the",
        "lower level (-40 dBm a tone), with fb's worst IM3 slope beside them. "
        + slope_words(data),
        "",
        "| corner | change | dG (dB, model) | dL (dB) | core (dBm) | CG (dBm) | CS (dBm) | whole (dBm) | IM3 slope at fb |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for c in IIP3_CORNERS:
        icpt = intercepts[c]
        base = icpt.base
        lines.append(f"| {c} | none | 0 | 0 | {base['core_dbm']:.2f} | {base['cg_dbm']:.2f} | "
                     f"{base['cs_dbm']:.2f} | {base['whole_dbm']:.2f} | {base['slope_fb']:.2f} |")
        for change, (run, swing, load_db) in icpt.steps.items():
            lines.append(f"| {c} | {change} | {swing:+.2f} | {load_db:+.2f} | {run['core_dbm']:.2f} | "
                         f"{run['cg_dbm']:.2f} | {run['cs_dbm']:.2f} | {run['whole_dbm']:.2f} | "
                         f"{run['slope_fb']:.2f} |")
    rule = ", ".join(f"{whole_iip3_dbm(*(intercepts[c].base[f'{part}_dbm'] for part in ('core', 'cg', 'cs'))):.2f} "
                     f"against {intercepts[c].base['whole_dbm']:.2f} dBm at {c}" for c in IIP3_CORNERS)
    lines += [
        "",
        f"The rule reads the unchanged parts as {rule}, the bench's own figure.",
        "",
        "The changes: `balun:k=K,d=D` is the balun's current times K at the same densities",
        "with gm R times D (on a balun with bypass capacitors across its degenerations, XCeg",
        "and XCes, the edit scales them by K/D, so each bypass's zero R C stays where it is;",
        f"the figures here were taken on commit {source['commit']}'s circuit, as said above);",
        "`load:r=R` a linear R from fb to vss",
        "through 100 pF (ideal, a diagnosis of R_CG alone); `pair:c=C,n=N` the head Mh times",
        "C with each Mn finger times N (gm_n + gm_p at ss_cold "
        f"{pair_gm(data, 'none'):.1f} mS unchanged, {pair_gm(data, PAIR):.1f} mS",
        "with the change, operating points); `rl:f=F` R_L times F. R_CG is",
        "the DC figure (R_eg from the operating point); towards 1 GHz the bypass lowers it,",
        "which the model's fb load leaves out and the balun's own `iip3` runs hold.",
        "Derived from them:",
        "",
        "| corner | R_CG (ohm) | S_swing (dB/dB) | S_load (dB/dB) | S_current (dB/dB) | core, CG, CS per dB of d |",
        "|---|---|---|---|---|---|",
    ]
    for c in IIP3_CORNERS:
        icpt = intercepts[c]
        lines.append(f"| {c} | {icpt.corner.r_cg0:.0f} | {icpt.s_swing:+.2f} | {icpt.s_load:+.2f} | "
                     f"{icpt.s_current:+.2f} | {icpt.s_degeneration['core']:+.2f}, "
                     f"{icpt.s_degeneration['cg']:+.2f}, {icpt.s_degeneration['cs']:+.2f} |")
    lines += [
        "",
        "## The study's changes against the transistors",
        "",
        "| figure | model | transistors | transistor run |",
        "|---|---|---|---|",
    ]
    for what, m, t, run in checks(params, data):
        lines.append(f"| {what} | {m:+.2f} | {t:+.2f} | {run} |")
    for c in IIP3_CORNERS:
        icpt = intercepts[c]
        for (corner, change), run in sorted(data["iip3"].items()):
            if corner != c or not change.startswith("balun"):
                continue
            args, load_db = run_factors(icpt.corner, change)
            swing = fb_gain_db(moved(params[c], **args)) - fb_gain_db(params[c])
            kw = parse_change(change)[1]
            parts = icpt.parts(swing, 0.0, kw["k"], kw["d"])
            fitted = change in BALUN_K + (BALUN_D,)
            by_load = icpt.s_swing * swing + icpt.s_load * load_db
            study = (f"R_CG alone {by_load:+.2f}" if fitted else
                     f"{parts[0] - icpt.base['core_dbm']:+.2f}, "
                     f"{whole_iip3_dbm(*parts) - icpt.base['whole_dbm']:+.2f}")
            lines.append(f"| IIP3 at {c}, {change}: core{'' if fitted else ', whole'} (dB) | {study} | "
                         f"{run['core_dbm'] - icpt.base['core_dbm']:+.2f}"
                         f"{'' if fitted else ', ' + format(run['whole_dbm'] - icpt.base['whole_dbm'], '+.2f')} | "
                         f"`iip3` deck, scratch copy{', fitted' if fitted else ', not fitted'}, "
                         f"{run['date']} |")
    lines += [
        "",
        "## The table",
        "",
        "Knobs: s the pair's size, c the pair's current at fixed gm (head scale), r R_L (R_F",
        "rematched), k the balun's current, d its degeneration gm R, dc the input wiring taken",
        "off C_in (pF; at most 0.14 pF can move). Figures: NF (dB) at ss_hot, S11 (dB) at",
        "ff_hot, IIP3 (dBm) at ss_cold and ss_hot, the stack's margin (mV) at ss_hot_rclow and",
        "the power (mW) at tt. Points are sorted by the hard constraints (stack, power), then",
        "by the number of aims missed, then by the total shortfall in dB.",
        "",
        "| s | c | r | k | d | dc (pF) | NF | S11 | IIP3 ss_cold | IIP3 ss_hot | stack | power | misses |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    lines += [knob_text(pt) + figure_text(fig) for pt, fig in rows]
    lines += ["", "## Result", ""]
    if met:
        lines.append(f"{len(met)} of {len(rows)} points meet every aim. The first in the table is "
                     "the study's point.")
    else:
        lines.append(f"No point of the {len(rows)} meets every aim: this topology, within these "
                     "knobs, does not hold both rows with margin at every corner.")
    limits = [r for r in rows if r[1]["nf_db"] <= NF_LIMIT_DB and r[1]["s11_db"] <= S11_AIM_DB
              and min(r[1][f"iip3_{c}"] for c in IIP3_CORNERS) >= IIP3_LIMIT_DBM
              and "stack" not in r[1]["misses"] and "power" not in r[1]["misses"]]
    lines.append(f"{len(limits) or 'No'} point{'' if len(limits) == 1 else 's'} meet"
                 f"{'s' if len(limits) == 1 else ''} even the specification's own limits "
                 f"(NF {NF_LIMIT_DB} dB, IIP3 {IIP3_LIMIT_DBM:g} dBm) without the margin.")
    lines += [
        "",
        f"The study's best point, the least total shortfall within the stack and the power, is "
        f"{knob_words(best_pt)}.",
        "",
        "| figure | model, with the transistor sensitivities | aim |",
        "|---|---|---|",
        f"| NF at ss_hot | {best['nf_db']:.2f} dB | <= {NF_AIM_DB} dB |",
        f"| S11 at ff_hot | {best['s11_db']:.2f} dB | <= {S11_AIM_DB:g} dB |",
    ]
    for c in IIP3_CORNERS:
        lines.append(f"| IIP3 at {c} (core, CG, CS) | {best[f'iip3_{c}']:.2f} dBm ({best[f'core_{c}']:.2f}, "
                     f"{best[f'cg_{c}']:.2f}, {best[f'cs_{c}']:.2f}) | >= {IIP3_AIM_DBM} dBm |")
    lines += [
        f"| stack at ss_hot_rclow | {best['stack_mv']:+.0f} mV | >= 0 mV |",
        f"| power at tt | {best['power_mw']:.1f} mW | <= {POWER_MAX_MW:g} mW |",
        "",
    ]
    for c in IIP3_CORNERS:
        # the sides alone, as if the core were perfect; then the core that the aim needs
        sides = whole_iip3_dbm(100.0, best[f"cg_{c}"], best[f"cs_{c}"])
        if sides <= IIP3_AIM_DBM:
            lines.append(f"At {c} the sides together are {sides:.2f} dBm: no core reaches the aim.")
            continue
        core_need = -10 * math.log10(10 ** (-IIP3_AIM_DBM / 10) - 10 ** (-sides / 10))
        gap = core_need - best[f"core_{c}"]
        lines.append(f"At {c} the sides together are {sides:.2f} dBm, so the aim needs the core at "
                     f"{core_need:.2f} dBm: " + (f"{gap:.2f} dB more than it has." if gap > 0 else
                                                f"it has {-gap:.2f} dB to spare."))
    lines.append("")
    feasible = [r for r in rows if "stack" not in r[1]["misses"] and "power" not in r[1]["misses"]]
    nf_pt, nf_fig = min(feasible, key=lambda r: r[1]["nf_db"])
    ip_pt, ip_fig = max(feasible, key=lambda r: min(r[1][f"iip3_{c}"] for c in IIP3_CORNERS))
    lines += [
        "Within the stack and the power, the lowest NF is "
        f"{nf_fig['nf_db']:.2f} dB ({knob_words(nf_pt)}), with IIP3 {nf_fig['iip3_ss_cold']:.2f} and "
        f"{nf_fig['iip3_ss_hot']:.2f} dBm; the highest IIP3 is {ip_fig['iip3_ss_cold']:.2f} and "
        f"{ip_fig['iip3_ss_hot']:.2f} dBm ({knob_words(ip_pt)}), with NF {ip_fig['nf_db']:.2f} dB.",
        "",
    ]
    cold, hot = intercepts["ss_cold"], intercepts["ss_hot"]
    pair_margin = Corner(data, STACK_CORNER).stack_margin_mv(cold.corner.c_pair)
    lines += [
        "Every knob that lowers NF lowers the core's intercept: a larger balun loads fb (B falls",
        "with k), a larger pair or R_L makes fb swing more (S_swing), and more degeneration,",
        "which lifts the sides and the core, raises the balun's noise. The pair's current at",
        f"fixed gm, the lever the review expected, moves the core by {cold.s_current:+.2f} dB per dB",
        f"at ss_cold and {hot.s_current:+.2f} at ss_hot, and at c = {cold.corner.c_pair:g} the "
        f"stack at {STACK_CORNER} is {pair_margin:+.0f} mV.",
        "",
        "The balun's input-referred noise and the input resistance it puts on fb both scale as",
        "1/k at equal degeneration, and raising d gives back R_CG only by giving back the noise,",
        "so NF and the core's intercept trade through that one resistance. The next lever the",
        "study points to is outside these knobs: the core's own intercept at a fixed swing and",
        "load (the table by mechanism that the review asks for), or a balun input whose noise",
        "is not tied to the resistance it presents to fb.",
        "",
    ]
    if data["confirm"]:
        lines += [
            "## The study's point on the transistors",
            "",
            "Scratch copies of the benches' decks with the point's changes (tools/joint_decks.py;",
            "R_F rematched once by the model's factor at ss_hot, the wiring taken off C_in as an",
            "ideal negative capacitance at the core's input, a diagnosis only), extracted core:",
            "",
            "| corner | figure | study | transistors | changes | run |",
            "|---|---|---|---|---|---|",
        ]
        power0 = data["op"][(POWER_CORNER, "none")]["idd_ma"] * data["op"][(POWER_CORNER, "none")]["vdd_ip"]
        whole_diff, part_diff = [], []
        for entry in data["confirm"]:
            pt = {key: entry[key] for key in GRID}
            fig = judge(pt, params, data, intercepts, power0)
            c = entry["corner"]
            if "nf_max_db" in entry:
                pairs = [("NF (dB)", fig["nf_db"], entry["nf_max_db"])]
            elif "s11_max_db" in entry:
                pairs = [("S11 (dB)", fig["s11_db"], entry["s11_max_db"])]
            else:
                pairs = [("IIP3 (dBm)", fig[f"iip3_{c}"], entry["whole_dbm"]),
                         ("core (dBm)", fig[f"core_{c}"], entry["core_dbm"]),
                         ("CG (dBm)", fig[f"cg_{c}"], entry["cg_dbm"]),
                         ("CS (dBm)", fig[f"cs_{c}"], entry["cs_dbm"])]
            for what, study_value, value in pairs:
                (part_diff if what[:2] in ("co", "CG", "CS") else whole_diff).append(abs(study_value - value))
                lines.append(f"| {c} | {what} | {study_value:.2f} | {value:.2f} | `{entry['change']}` | "
                             f"`{entry['bench']}` deck, scratch copy, {entry['date']} |")
        gains = [e["gain_min_db"] for e in data["confirm"] if "gain_min_db" in e]
        lines += [
            "",
            f"The study and the transistors agree within {max(whole_diff):.2f} dB on NF, S11 and the",
            f"whole IIP3, and within {max(part_diff or [0.0]):.2f} dB on each IIP3 part, so the point's",
            "misses are the circuit's, not the model's."
            + (f" The lower R_L costs gain: {gains[0]:.1f} dB at its lowest over the band at ff_hot"
               " (`ac` deck, the same copy)." if gains else ""),
            "Not run at the point: the other corners, the loop's stability, the crossings and the",
            "mismatch samples, and a drawing of the changes (the wiring taken off C_in is an ideal",
            "element in the copies).",
        ]
        lines.append("")
    lines += [
        "## What the study does not sweep",
        "",
        "The model (elm/model.py) carries parameters that no knob here moves: the couplers'",
        "dividers k_n and k_p (Ccn, Ccp), the pair's excess delay tau_gm, the follower's pole",
        "f_sf, output inductance l_o and noise s_ef (Msf's size, the sink's gate filter), the",
        "bias's noise at x and fb (s_ix_bias, s_ef_bias), C_F and the array's c_e, and the",
        "balun's gain G_b and pole f_b. The bypass capacitors across the balun's degenerations",
        "(XCeg, XCes) act through the last: they lift the balun's gain towards 1 GHz, lower the",
        "CG's input impedance on fb there and give each side less degeneration, and the model has",
        "no term for them (G_b has a pole and no zero; R_CG is the DC figure). The scratch",
        "edit `bypass:f=F` (tools/joint_decks.py) scales them alone; the study does not read it.",
        "",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--model", default=MODEL_RUN,
                    help="the `model` bench's params.json, {corner} standing for the corner")
    ap.add_argument("--data", default=DATA)
    ap.add_argument("--out", default=os.path.join(ROOT, "doc", "nf_reach.md"))
    args = ap.parse_args(argv)
    params = load_params(args.model)
    data = read_data(args.data)
    print(f"nf_reach: judging {len(points())} points")
    rows, intercepts = study(params, data)
    with open(args.out, "w") as f:
        f.write(document(rows, intercepts, params, data, args))
    best_pt, best = rows[0]
    print(f"nf_reach: wrote {os.path.relpath(args.out, ROOT)}; best {best_pt}: misses "
          f"{', '.join(best['misses']) or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
