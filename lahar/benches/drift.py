"""Drift testbench"""

from lahar import dc, trim
from lahar.benches import common

TEMPERATURES = (27, 0, 70)
STOP = 800e-9
WINDOW = 100e-9


def run(at):
    result, readings = common.trimmed(at, temperature=27)

    # Hold the code trimmed at 27 C and read the output current at each temperature
    body = common.fixture(at, code=result.code) + "\n" + common.DC_OPTIONS
    control = []
    for temperature in TEMPERATURES:
        control += [f"option temp={temperature}", f"tran 1n {STOP:.4e} 0 5n", f"echo reading {temperature}",
                    f"meas tran iccpa avg i(vmeter_vccpa) from={STOP - WINDOW:.4e} to={STOP:.4e}"]
    log = common.simulate(at, "drift", common.deck(at, f"drift at {at.name}", body, "\n".join(control)))
    readings = common.split_readings(log)
    current = {}
    for temperature in TEMPERATURES:
        if str(temperature) not in readings:
            raise common.BenchError(f"the drift log has no reading at {temperature} C")
        current[temperature] = trim.parse_reading(readings[str(temperature)])
        common.say(f"{at.name}: {current[temperature] * 1e3:.3f} mA at {temperature} C, code {result.code}")

    common.show("drift_pct", dc.drift_pct(current[27], [current[0], current[70]]))
    common.show("iq_cold_ma", current[0] * 1e3)
    common.show("iq_hot_ma", current[70] * 1e3)
    common.show("code", result.code)


if __name__ == "__main__":
    common.main(run)
