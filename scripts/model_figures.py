"""Figures of the channel model's runs, and the readers that the model bench needs.

Each reader fails (ValueError) on a missing or garbled input: a figure that can't be read is
never a zero.
"""
import math
import re

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_FIGURE = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({_NUM})\s*$")
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15}


def read_figures(text, need=()):
    """'name = number' lines of a log as a dict; every name in need must be there."""
    figs = {}
    for line in text.splitlines():
        m = _FIGURE.match(line)
        if m:
            figs[m.group(1)] = float(m.group(2))
    missing = [n for n in need if n not in figs]
    if missing:
        raise ValueError("figures missing: " + ", ".join(missing))
    return figs


def spice_number(s):
    """A SPICE number with its scale suffix: '40u' -> 4e-05, '1.5meg' -> 1.5e6."""
    m = re.fullmatch(rf"({_NUM})([a-zA-Z]*)", s.strip())
    if not m:
        raise ValueError(f"not a SPICE number: {s!r}")
    suffix = m.group(2).lower()
    for key in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if suffix.startswith(key):
            return float(m.group(1)) * _SUFFIX[key]
    if suffix:
        raise ValueError(f"unknown scale in {s!r}")
    return float(m.group(1))


def fixture_params(text, names):
    """Values of '.param a=1u b=2u' lines (numbers only), for the names asked."""
    found = {}
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[6:]):
            found[name] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise ValueError("fixture parameters missing: " + ", ".join(missing))
    return {n: spice_number(found[n]) for n in names}


def timing_plusargs(fixture_text):
    """The channel's timing in ns, and its gain trim's code, as vvp plusargs, from the
    fixture's .param lines."""
    t = fixture_params(fixture_text, ["tcal", "ts", "ts0", "trst", "gtrim"])
    if t["gtrim"] != int(t["gtrim"]) or not 0 <= t["gtrim"] <= 127:
        raise ValueError(f"the fixture's gtrim is not a code 0 .. 127: {t['gtrim']!r}")
    return ([f"+{n}_ns={t[n] * 1e9:.6f}" for n in ("tcal", "ts", "ts0", "trst")]
            + [f"+gtrim={int(t['gtrim'])}"])


def read_gtrim(text, taps=65):
    """The model's gain-trim records 'draw rs tap g1 g2 g3' -> {draw: {tap: (g1, g2, g3)}}
    (kOhm at 100 nA on R1, 1 uA on R2, 10 uA on R3); every draw must have every tap."""
    parts = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        f = line.split()
        if len(f) != 6:
            raise ValueError(f"garbled gain-trim record: {line!r}")
        parts.setdefault(int(f[0]), {})[int(f[2])] = tuple(float(x) for x in f[3:])
    if not parts:
        raise ValueError("no gain-trim records")
    for d, g in parts.items():
        if sorted(g) != list(range(taps)):
            raise ValueError(f"gain-trim draw {d}: {len(g)} taps, not {taps}")
    return parts


def gtrim_figures(parts, search, nominal):
    """The production search on each part's R2 gains: the worst |error| in % of the trimmed
    gain on R1, R2 and R3 against nominal ({1: kOhm, 2: kOhm, 3: kOhm}), and the lowest and
    highest code returned."""
    worst = [0.0, 0.0, 0.0]
    codes = []
    for d in sorted(parts):
        g = parts[d]
        t = search(lambda tap: g[tap][1])
        codes.append(t)
        for k in range(3):
            worst[k] = max(worst[k], abs(100.0 * (g[t][k] / nominal[k + 1] - 1.0)))
    return worst, min(codes), max(codes)


def read_sweep(text):
    """Sweep records 'k n iph v' -> {(k, n): (iph, v)}; v is HOLD - VREF in volts."""
    rec = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        f = line.split()
        if len(f) != 4:
            raise ValueError(f"garbled sweep record: {line!r}")
        rec[(int(f[0]), int(f[1]))] = (float(f[2]), float(f[3]))
    if not rec:
        raise ValueError("no sweep records")
    return rec


# The ranges' nominal resistances (1.5 MOhm, 150 kOhm, 15 kOhm): a held value is divided by
# its range's nominal so that a pair across a change of range compares like with like.
R_NOMINAL = {1: 1.5e6, 2: 1.5e5, 3: 1.5e4}


def worst_half_decade(rec, step=10, r_nominal=R_NOMINAL):
    """Worst |slope - 1| in % over every pair of points half a decade apart (step points),
    on every pair of ranges that cover the two points: a change of range is a pair too.
    Returns (pct, (k1, n1, k2, n2))."""
    worst, where = -1.0, None
    for (k1, n1), (i1, v1) in sorted(rec.items()):
        for (k2, n2), (i2, v2) in sorted(rec.items()):
            if n2 != n1 + step:
                continue
            if v1 <= 0 or v2 <= 0:
                raise ValueError(f"held value not above VREF at range {k1} or {k2}")
            y1, y2 = v1 / r_nominal[k1], v2 / r_nominal[k2]
            dev = abs(math.log10(y2 / y1) / math.log10(i2 / i1) - 1.0) * 100.0
            if dev > worst:
                worst, where = dev, (k1, n1, k2, n2)
    if where is None:
        raise ValueError("no pair of points half a decade apart")
    return worst, where


def read_cal(text):
    """Calibration records -> list of dicts (code steps, code, ideal, residuals in nA, the gain
    at 1 uA on R2 in % against the power-up with no mismatch)."""
    out = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        f = line.split()
        if len(f) != 16:
            raise ValueError(f"garbled calibration record: {line!r}")
        out.append({"draw": int(f[0]), "vos_mv": float(f[1]), "vcmp_mv": float(f[2]),
                    "steps": [int(x) for x in f[5:11]], "code": int(f[11]),
                    "ideal": int(f[12]), "r1_na": float(f[13]), "r3_na": float(f[14]),
                    "gain_r2_pct": float(f[15])})
    if not out:
        raise ValueError("no calibration records")
    return out


def cal_figures(recs):
    """Worst |residual| on R1 and R3 (nA), and the draws whose code is more than one
    code from the model's ideal."""
    r1 = max(abs(r["r1_na"]) for r in recs)
    r3 = max(abs(r["r3_na"]) for r in recs)
    miss = sum(1 for r in recs if abs(r["code"] - r["ideal"]) > 1)
    return r1, r3, miss


def mean_sigma(values):
    """Mean and sigma (n - 1) of a list of numbers; fewer than two fail."""
    if len(values) < 2:
        raise ValueError("a sigma needs two values or more")
    m = sum(values) / len(values)
    return m, math.sqrt(sum((v - m) ** 2 for v in values) / (len(values) - 1))


def gain_figures(recs):
    """Worst |gain error| and its sigma over the draws (%), at 1 uA on R2 under light."""
    g = [r["gain_r2_pct"] for r in recs]
    return max(abs(x) for x in g), mean_sigma(g)[1]


def read_params(text):
    """A parameter file ('name = value' lines, '#' comments) as a dict. A garbled line or a
    name given twice fails; so does a file with no parameter."""
    out = {}
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        m = _FIGURE.match(line)
        if not m:
            raise ValueError(f"garbled parameter line: {line!r}")
        if m.group(1) in out:
            raise ValueError(f"parameter {m.group(1)} given twice")
        out[m.group(1)] = float(m.group(2))
    if not out:
        raise ValueError("no parameters")
    return out


def stale_params(committed, fresh, rel=1e-6):
    """Names whose committed value differs from the fresh one by more than rel of the larger,
    and names that only one of the two has: the committed file no longer matches the run."""
    names = sorted(set(committed) | set(fresh))
    out = []
    for n in names:
        if n not in committed or n not in fresh:
            out.append(n)
        elif abs(committed[n] - fresh[n]) > rel * max(abs(committed[n]), abs(fresh[n])):
            out.append(n)
    return out


def trim_diff(model_code, transistor_code):
    """Codes between the model's calibrated trim code and the transistors' (both 0..63)."""
    for c in (model_code, transistor_code):
        if c != int(c) or not 0 <= c <= 63:
            raise ValueError(f"not a trim code: {c!r}")
    return abs(int(model_code) - int(transistor_code))


def error_pct(model, transistors):
    """|model - transistors| in % of the transistors' figure."""
    if transistors == 0:
        raise ValueError("the transistors' figure is zero")
    return abs(model - transistors) / abs(transistors) * 100.0
