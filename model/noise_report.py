"""Input-referred noise of each group of devices, from the noise bench's integrated totals."""

import math
import os
import re
import sys

from model.measure import MeasureError, read_raw

GROUPS = [
    ("pair", r"\.xamp\.xin\.xp[ab]\d"),
    ("mirror", r"\.xamp\.xin\.xn[ab]\d"),
    ("tail", r"\.xamp\.xin\.xpt\d"),
    ("bias", r"\.xamp\.xbias\."),
    ("output_stage", r"\.xamp\.xout\."),
    ("feedback_resistors", r"\.xfb\.xr\d"),
    ("feedback_switches", r"\.xfb\.x(?!r\d)"),
    ("reference", r"\.xref\."),
    ("clamp", r"\.xclamp\."),
    ("photodiode", r"xpd\."),
    ("bench_sources", r"^[._][a-z]\.?(?!.*xdut)"),
]

# device totals carry no suffix after the device name; the suffixed ones are its parts
PART = re.compile(r"[._](1overf|thermal|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)$")


def contributions(raw_vectors):
    # ngspice writes the integrated totals as i(inoise_total...)
    vectors = {name[2:-1]: values for name, values in raw_vectors.items() if name.startswith("i(inoise_total")}
    if "inoise_total" not in vectors:
        raise MeasureError("no inoise_total in the noise totals")
    total = float(vectors["inoise_total"][0])
    groups = {name: 0.0 for name, _ in GROUPS}
    flicker = {"pair": 0.0, "mirror": 0.0}
    devices = {}
    unmatched = []
    for key, values in vectors.items():
        if key == "inoise_total":
            continue
        device = key[len("inoise_total"):]
        part = PART.search(device)
        if part and part.group(1) != "1overf":
            continue
        square = float(values[0]) ** 2
        group = next((name for name, pattern in GROUPS if re.search(pattern, device)), None)
        if group is None:
            unmatched.append(device)
            continue
        if part:
            if group in flicker:
                flicker[group] += square
            continue
        groups[group] += square
        # a kit resistor is a head and a body: both count for its instance
        if "xdut" in device:
            instance = figure_name(device)
            devices[instance] = devices.get(instance, 0.0) + square
    if unmatched:
        raise MeasureError(f"noise totals of no known group: {', '.join(unmatched[:5])}")
    summed = math.sqrt(sum(groups.values()))
    if abs(summed - total) > 0.01 * total:
        raise MeasureError(f"device totals add up to {summed:.4g} A, the bench total is {total:.4g} A")
    return groups, flicker, devices


def figure_name(device):
    # m.xdut.xamp.xin.xpa1.msky130_fd_pr__pfet_01v8_lvt -> xamp_xin_xpa1
    parts = [part for part in re.split(r"[._]", device.strip("._")) if part.startswith("x") and part != "xdut"]
    return "_".join(parts)


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "noise_totals.raw")
    try:
        plots = read_raw(path)
        groups, flicker, devices = contributions(plots[-1].vectors)
    except MeasureError as error:
        print(f"noise_report: {error}", file=sys.stderr)
        return 1
    for name, square in groups.items():
        print(f"noise_{name}_pa = {1e12 * math.sqrt(square):.4g}")
    for name, square in flicker.items():
        print(f"noise_{name}_flicker_pa = {1e12 * math.sqrt(square):.4g}")
    for device, square in sorted(devices.items(), key=lambda item: -item[1]):
        print(f"noise_device_{device}_pa = {1e12 * math.sqrt(square):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
