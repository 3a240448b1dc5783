#!/usr/bin/env python3
"""firmax loop bench"""

import sys
from pathlib import Path

ROOT = Path.cwd().resolve()
sys.path.insert(0, str(ROOT / "scripts"))

import post  # noqa: E402
import command_bench  # noqa: E402
from command_bench import BenchError, includes, open_core, run_ngspice, subcircuit  # noqa: E402

DECK = ROOT / "benches" / "loop.sp"
CURRENTS = ["1u", "5u", "10u", "20u"]
GATED = "5u,10u,20u"


def progress(message):
    print(f"loop: {message}", file=sys.stderr, flush=True)


def main():
    try:
        header, netlist, work, _ = command_bench.signoff_run(progress)

        # open the core's sum node
        text = netlist.read_text()
        (work / "core_open.spice").write_text(open_core(subcircuit(text, "wta_core"), progress))

        # complete the deck with its includes
        title, body = DECK.read_text().split("\n", 1)
        deck = work / "loop.sp"
        deck.write_text("\n".join([title, includes(header, netlist, [], ROOT),
                                   ".include core_open.spice", body]))
        for current in CURRENTS:
            for name in (f"loop_{current}.txt", f"loop_op_{current}.txt"):
                (work / name).unlink(missing_ok=True)
        run_ngspice(deck, work / "loop.log", "loop_finished", progress)
    except (BenchError, OSError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1

    # margins and the rail check
    extra = [current for current in CURRENTS if current not in GATED.split(",")]
    return post.main(["loop", str(work), "--currents", GATED, "--extra", ",".join(extra)])


if __name__ == "__main__":
    sys.exit(main())
