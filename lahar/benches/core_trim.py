"""Core trim testbench"""

import dataclasses

from lahar.benches import common

NEIGHBOURS = ("input_match", "driver", "interstage", "output_match")


def run(at):
    # Include the neighbours from circuits/, since this configuration's netlist holds the core alone
    at = dataclasses.replace(at, top=common.top_cell(NEIGHBOURS))
    result, readings = common.trimmed(at)
    common.show("iq_ma", result.current * 1e3)
    common.show("code", result.code)


if __name__ == "__main__":
    common.main(run)
