"""Quiescent testbench"""

import numpy

from lahar import dc, netlist, trim
from lahar.benches import common

STOP = 800e-9
WINDOW = 100e-9


def run(at):
    result, readings = common.trimmed(at)
    steps = [trim.parse_reading(readings[code]) for code in range(16)]

    # Find the driver's amplifying devices, whose collectors are the driver output
    body = common.fixture(at, code=result.code) + "\n" + common.DC_OPTIONS
    terminals = netlist.npn_terminals(common.flat_text(at, body), "xdut")
    driver = [(path, emitter) for path, collector, emitter in terminals
              if path.startswith("xdut.xdriver.") and collector == "v(xdut.collector)"]
    if not driver:
        raise common.BenchError("no driver device has its collector on the driver output")

    # Hold the trimmed code with ramped supplies and read currents and the driver's Vce
    currents = [f"@q.{path}.qnpn13g2[ic]" for path, _ in driver]
    emitters = sorted({emitter for _, emitter in driver if emitter})
    vectors = ["i(vmeter_vcc)", "i(vmeter_vccpa)", "i(vmeter_vbias)", "v(xdut.collector)", *emitters, *currents]
    control = [f"tran 1n {STOP:.4e} 0 5n", f"wrdata quiescent.dat {' '.join(vectors)}"]
    common.simulate(at, "quiescent", common.deck(at, f"quiescent at {at.name}", body, "\n".join(control)))
    record = common.read_record(at, "quiescent.dat")

    def settled(name):
        return common.window_mean(record["time"], record[name], STOP - WINDOW, STOP)

    supplies = {label: settled(f"i(vmeter_{rail})") for rail, label in common.RAILS.items()}
    common.check_bias(result, supplies["iccpa"], tolerance=0.01)
    driver_current = sum(settled(name.lower()) for name in currents)
    driver_vce = max(settled("v(xdut.collector)") - (settled(emitter) if emitter else 0.0) for _, emitter in driver)

    common.show("iq_ma", supplies["iccpa"] * 1e3)
    common.show("code", result.code)
    common.show("iq_untrimmed_ma", steps[trim.UNTRIMMED_CODE] * 1e3)
    common.show("pdc_mw", common.power_mw(at, supplies))
    common.show("driver_ma", driver_current * 1e3)
    common.show("driver_vce_v", driver_vce)
    common.show("largest_step_pct", dc.largest_step_pct(steps, trim.TARGET_A))
    common.show("iq_code0_ma", steps[0] * 1e3)
    common.show("iq_code15_ma", steps[15] * 1e3)


if __name__ == "__main__":
    common.main(run)
