import os
from pathlib import Path

import numpy as np

import frozen
from kutla import model
from kutla.measure import MeasurementError


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        found = model.ota_bench_noise((folder / "run.log").read_text(errors="replace"), folder)
    except KeyError as error:
        frozen.fail(f"noise factor incomplete: {error} is not set")
    except (OSError, MeasurementError) as error:
        frozen.fail(f"noise factor incomplete: {error}")

    for ota, values in found.items():
        print(f"{ota}_nf = {values['nf']:.4f}")
        print(f"{ota}_white_nv = {np.sqrt(values['white']) * 1e9:.3f}")


if __name__ == "__main__":
    main()
