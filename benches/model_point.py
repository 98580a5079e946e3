import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import model  # noqa: E402
import trim  # noqa: E402
from measure import f3db  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

# Code 3 is the nominal code, which the trim search picks at tt.
CODE = 3


def transistors(root, work):
    lines = [f"SIKLO model point, closed loop at code {CODE}", model.header(), model.netlist_cells(),
             model.fixture(root), trim.core_subckt(root), trim.FIXTURE.replace(".param code=3", f".param code={CODE}"),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "ac dec 40 1k 100meg", "let response = v(outp) - v(outn)", "wrdata closed.txt response",
             "ac lin 3 16meg 48meg", "let response = v(outp) - v(outn)", "wrdata images.txt response",
             "quit", ".endc", ".end"]
    trim.simulate(work, "closed", lines, program="model_point")
    frequency, closed = model.complex_columns(work / "closed.txt", ["response"])
    image_frequency, images = model.complex_columns(work / "images.txt", ["response"])
    if len(image_frequency) < 2 or not math.isclose(image_frequency[0], 16e6) \
            or not math.isclose(image_frequency[1], 32e6):
        raise SystemExit("model_point: images.txt does not start at 16 and 32 MHz")
    dc = abs(closed["response"][0])
    return (f3db.f3db(frequency, abs(closed["response"]))["f3db_hz"],
            [-20 * math.log10(abs(images["response"][index]) / dc) for index in (0, 1)])


def main():
    root = Path.cwd()
    work = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    point = (float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
    parameters = root / "model" / "parameters" / f"{corner}.txt"
    if not parameters.is_file():
        raise SystemExit(f"model_point: no parameter file {parameters}")

    transistor_hz, transistor_images = transistors(root, work)
    responses = model.run_model(root, work, parameters, point)
    response = responses[CODE]
    model_hz = response.f3db()
    error = 100 * (model_hz / transistor_hz - 1)
    print(f"code = {CODE}")
    print(f"f3db_model_mhz = {model_hz / 1e6:.5f}")
    print(f"f3db_transistor_mhz = {transistor_hz / 1e6:.5f}")
    print(f"f3db_error_signed_pct = {error:.4f}")
    print(f"f3db_error_pct = {abs(error):.4f}")
    for image, transistor_db in zip((16, 32), transistor_images):
        print(f"image_{image}mhz_model_db = {response.attenuation_db(image * 1e6):.3f}")
        print(f"image_{image}mhz_transistor_db = {transistor_db:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        raise SystemExit(f"model_point: {error}")
