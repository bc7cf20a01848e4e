"""Compression testbench"""

import numpy

from lahar import netlist, rf
from lahar.benches import common

# Step finely through compression, which lies between -9.2 and -8.1 dBm in at the five
# corners. Points past the first one at or beyond the 1 dB point run only if it is not reached.
INPUT_DBM = numpy.array([-30.0, -12, -11, -10, -9, -8, -7, -6, -5])
FIRST_POINTS = 6
CYCLES = 8
# Run 22.05 cycles, the 9 ns that the record of the 2.45 GHz band has always had
STOP_CYCLES = 22.05


def run(at):
    result, readings = common.trimmed(at)

    # Save the output, the supplies and every npn13G2's collector and emitter
    body = common.fixture(at, code=result.code, rf=common.sine(1e-3, at.band.frequency), ramp=False)
    terminals = netlist.npn_terminals(common.flat_text(at, body), "xdut")
    nodes = sorted({name for _, *pair in terminals for name in pair if name})
    meters = [f"i(vmeter_{rail})" for rail in common.RAILS]
    saved = ["v(rfout)", *meters, *nodes]
    body += "\n" + "\n".join(f".save {name}" for name in saved)

    # Measure output, DC power and Vce at each point of the sweep
    output_dbm, pae, vce, knee, steady_high, steady_low = [], [], [], [], [], []

    def measure(index):
        record = common.read_record(at, f"point{index}.dat")
        time = record["time"]
        output = abs(rf.phasor(time, record["v(rfout)"], at.band.frequency, CYCLES))
        currents = {label: rf.mean(time, record[f"i(vmeter_{rail})"], at.band.frequency, CYCLES)
                    for rail, label in common.RAILS.items()}
        if index == 0:
            common.check_bias(result, currents["iccpa"])
        power = INPUT_DBM[index]
        output_dbm.append(rf.dbm(output, common.LOAD_OHMS))
        input_w = 10 ** (power / 10) * 1e-3
        output_w = 10 ** (output_dbm[-1] / 10) * 1e-3
        pae.append(rf.pae_pct(output_w, input_w, common.power_mw(at, currents) * 1e-3))
        vce.append(rf.highest_vce(record, terminals))
        knee.append(rf.lowest_vce(record, terminals))
        window = rf.steady(record, at.band.frequency, CYCLES)
        steady_high.append(rf.highest_vce(window, terminals))
        steady_low.append(rf.lowest_vce(window, terminals))
        common.say(f"{at.name}: {power:+.1f} dBm in, {output_dbm[-1]:+.2f} dBm out, "
                   f"highest Vce {vce[-1][0]:.3f} V at {vce[-1][1]}")
        return output_dbm[-1]

    common.power_sweep(at, "point", body, saved, INPUT_DBM, FIRST_POINTS, at.band.seconds(STOP_CYCLES), measure)

    # Take the 1 dB point, and Vce up to the first point past it
    swept = INPUT_DBM[:len(output_dbm)]
    point = rf.op1db(swept, numpy.array(output_dbm))
    past = int(numpy.argmax(swept >= point.ip1db_dbm))
    highest = max(vce[:past + 1])
    lowest = min(knee[:past + 1])
    common.show("op1db_dbm", point.op1db_dbm)
    common.show("ip1db_dbm", point.ip1db_dbm)
    common.show("gain_db", point.small_signal_gain_db)
    common.show("pae_pct", float(numpy.interp(point.ip1db_dbm, swept, pae)))
    common.show("vce_max_v", highest[0])
    common.show("vce_min_v", lowest[0])
    common.show("vce_steady_max_v", max(steady_high[:past + 1])[0])
    common.show("vce_steady_min_v", min(steady_low[:past + 1])[0])
    common.say(f"{at.name}: highest Vce at compression in {highest[1]}, lowest in {lowest[1]}")
    common.show("code", result.code)


if __name__ == "__main__":
    common.main(run)
