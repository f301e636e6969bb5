#!/usr/bin/env python3
# Loop response bench
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from skirl import modelbench, spice, waveform


def main():
    try:
        modelbench.run_response()
    except (spice.SimulationError, waveform.MeasurementError, ValueError) as error:
        print("model_response bench failed: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
