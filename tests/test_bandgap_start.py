import concurrent.futures
import importlib
import importlib.util
import os
import re
import tomllib
from pathlib import Path

import pytest

from gatra import spice
from gatra.checks import bandgap

ROOT = Path(__file__).resolve().parents[1]
OFFSET_VIEW = ROOT / "build" / "spice" / "bandgap_offset.spice"
STARTUP_DECK = ROOT / "benches" / "bandgap" / "startup.sp"
SIGMAS = 5
LIMITS = {row["name"]: row for row in tomllib.loads(bandgap.LIMITS.read_text())["spec"]}


def startup_post():
    spec = importlib.util.spec_from_file_location("bandgap_startup", ROOT / "benches" / "bandgap" / "startup.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def offset_sigma():
    try:
        return importlib.import_module("gatra.blocks.bandgap").OFFSET_SIGMA
    except (ImportError, AttributeError):
        pytest.fail("gatra.blocks.bandgap must give OFFSET_SIGMA, the error amplifier's sigma(Vos) in V")


def deck(corner, offset):
    """The startup bench's own deck at corner, on the offset view with offset_v = offset."""
    title, body = STARTUP_DECK.read_text().split("\n", 1)
    instance = re.compile(r"^xbg (.*) bandgap$", re.M)
    if len(instance.findall(body)) != 1:
        raise AssertionError(f"{STARTUP_DECK} must place the bandgap once as xbg")
    body = instance.sub(lambda match: f"xbg {match[1]} bandgap_offset offset_v={offset:.6g}", body)
    return f"{title}\n{spice.header(corner)}.include {OFFSET_VIEW}\n{body}"


def start(folder, corner, offset, window):
    spice.run(deck(corner, offset), folder)
    return startup_post().report(folder, window)


def test_starts_with_five_sigma_of_offset_at_every_corner(tmp_path):
    """The core starts from the ramp with +-5 sigma of error-amplifier offset at every corner, judged
    as the startup bench judges it: VREF ends in the vref_value window, holds still, and settles
    within the startup row's limit."""
    if not OFFSET_VIEW.is_file():
        pytest.fail(f"{OFFSET_VIEW} is missing; `make` writes it")
    offset = SIGMAS * offset_sigma()
    window = bandgap.vref_window()
    cases = [(corner, sign * offset) for corner in spice.CORNERS for sign in (1, -1)]
    workers = max(1, len(os.sched_getaffinity(0)))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        runs = {case: pool.submit(start, tmp_path / f"{case[0]}_{'plus' if case[1] > 0 else 'minus'}", *case, window)
                for case in cases}
        results = {case: run.result() for case, run in runs.items()}

    failed = []
    for (corner, value), lines in results.items():
        found = dict(line.split(" = ") for line in lines if " = " in line)
        if "settle_us" not in found or float(found["settle_us"]) > LIMITS["startup"]["max"]:
            failed.append(f"{corner} at {value * 1e3:+.3f} mV: {lines[-1]}")
    assert not failed, "\n".join(failed)
