# ----------------------------------------------------------------------------
# retrim.py   Trim at one temperature, then hold the code and step the gain
# ----------------------------------------------------------------------------
import sys

from corners import ROOT, header, netlist, supply
from harness import Bench, response_figures

FOLDER       = ROOT / "build" / "retrim"
TEMPERATURES = (-40, 0, 27, 60, 90, 125)
CASES        = (("low", -40), ("high", 125))
STEPS        = (0, 3)


def spec(passives, temperature):
    return f"tt:{passives}:{temperature}:1.8"


def main():
    cells = netlist(FOLDER)
    print("passives,trim_temp_c,code,temp_c,gain_db,fc_mhz,ripple_db")
    for passives, trim_temperature in CASES:
        trimmed = spec(passives, trim_temperature)
        bench = Bench(header=header(trimmed, FOLDER), netlist=cells, vdd=supply(trimmed))
        code = bench.trim_ac().code
        for temperature in TEMPERATURES:
            held = spec(passives, temperature)
            bench = Bench(header=header(held, FOLDER), netlist=cells, vdd=supply(held))
            bench.write_code(code)
            for step in STEPS:
                bench.set_gain(step)
                figures = response_figures(bench)
                print(f"{passives},{trim_temperature},{code},{temperature},{6 * step},"
                      f"{figures['fc_mhz']:.4f},{figures['ripple_db']:.3f}")
                sys.stdout.flush()


if __name__ == "__main__":
    main()
