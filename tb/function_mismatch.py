"""Co-simulated calibration of the mismatch samples with the largest raw offset of each sign.

Run by signoff as a command bench: SIGNOFF_HEADER holds the corner's models, SIGNOFF_NETLIST the cells.
"""
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parent.parent
SEEDS = range(1, 21)  # the trim row's samples
SCREEN_DECK = ROOT / "tb" / "trim_screen.spice"
FUNCTION_DECK = ROOT / "tb" / "function.spice"


class BenchError(Exception):
    pass


# DECKS

def sample_header(header, seed):
    """The corner's header with mismatch switched on and the sample's seed."""
    if header.count("MC_MM_SWITCH=0") != 1 or len(re.findall(r"\bseed=\d+", header)) != 1:
        raise BenchError("the header does not set MC_MM_SWITCH=0 and one seed exactly once")
    header = header.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1")
    return re.sub(r"\bseed=\d+", f"seed={seed}", header)


def project_text(text):
    """Deck text with the project's own includes written out and $ROOT replaced, as signoff does for a deck."""
    def inline(match):
        return project_text((ROOT / match.group(1)).read_text())
    text = re.sub(r"^\.include\s+([^/\s]\S*)\s*$", inline, text, flags=re.M)
    return text.replace("$ROOT", str(ROOT))


def sample_deck(bench, header, netlist, parameters=""):
    """A bench deck with the sample's header and cells in place of its own model library.

    The header's parameters are repeated at the end, because the last definition of a parameter wins and the
    bench sets its own defaults.
    """
    title, *body = bench.read_text().splitlines()
    body = [line for line in body if not line.lower().startswith(".lib ")]
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    text = project_text("\n".join(body))
    header_parameters = "\n".join(line for line in header.splitlines() if line.startswith(".param"))
    return f"{title}\n{header}\n.include {netlist}\n{text}\n{header_parameters}\n{parameters}\n.end\n"


def run(deck_text, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    failures = re.findall(r"^\s*Error\b.*$|^.*d_cosim failed.*$", result.stdout + result.stderr, flags=re.M)
    if result.returncode != 0 or failures:
        raise BenchError(f"ngspice failed on {path}: {failures[0] if failures else result.returncode}")
    return result.stdout


def figures(output, names):
    """The last value printed as "name = number" for each name; a missing or garbled one fails."""
    found = {}
    for line in output.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{match.group(1)} is not a number: {match.group(2)}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the output")
    return found


# SELECTION

def extremes(raw_by_seed):
    """The seeds with the most positive and the most negative raw offset."""
    if len(raw_by_seed) < 2:
        raise BenchError("fewer than two samples to choose from")
    positive = max(raw_by_seed, key=raw_by_seed.get)
    negative = min(raw_by_seed, key=raw_by_seed.get)
    return positive, negative


# BENCH

def search_and_cosim(seed, header, netlist, folder):
    """The deck's code from operating points, then the co-simulated run, on one sample."""
    sample = sample_header(header, seed)
    search = figures(run(sample_deck(SCREEN_DECK, sample, netlist, ".param search=1"), folder, f"search_{seed}"),
                     ["code", "trimmed_mv"])
    cosim_folder = folder / f"cosim_{seed}"
    cosim_folder.mkdir(exist_ok=True)
    cosim = figures(run(sample_deck(FUNCTION_DECK, sample, netlist), cosim_folder, "function"),
                    ["code", "err_1ma_mv", "follower_delvto_v"])
    time, vout = measure.read_waveform(cosim_folder / "function_vout.txt", ["time", "v(vout)"])
    return search, cosim, time, vout


def main():
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])

    # Two ngspice runs at a time, one thread each
    with ThreadPoolExecutor(max_workers=2) as pool:
        outputs = pool.map(lambda seed: run(sample_deck(SCREEN_DECK, sample_header(header, seed), netlist), folder,
                                            f"screen_{seed}"), SEEDS)
        screened = {seed: figures(output, ["raw_mv", "follower_delvto_v"]) for seed, output in zip(SEEDS, outputs)}

        chosen = list(zip(("pos", "neg"), extremes({seed: found["raw_mv"] for seed, found in screened.items()})))
        results = list(pool.map(lambda pair: search_and_cosim(pair[1], header, netlist, folder), chosen))

    for (sign, seed), (search, cosim, time, vout) in zip(chosen, results):
        if cosim["follower_delvto_v"] != screened[seed]["follower_delvto_v"]:
            raise BenchError(f"seed {seed} drew other devices in the co-simulated deck")
        print(f"seed_{sign} = {seed}")
        print(f"raw_{sign}_mv = {screened[seed]['raw_mv']:.6g}")
        print(f"deck_code_{sign} = {search['code']:.0f}")
        print(f"code_{sign} = {cosim['code']:.0f}")
        print(f"code_diff_lsb = {abs(cosim['code'] - search['code']):.0f}")
        print(f"err_1ma_mv = {cosim['err_1ma_mv']:.6g}")
        print(f"vout_err_pct = {measure.error_percent(time, vout):.6g}")

if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, KeyError, OSError) as error:
        sys.exit(f"function_mismatch.py: {error}")
