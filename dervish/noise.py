"""Noise figure and per-stage noise shares of the LNA from ngspice noise runs."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from dervish import band
from dervish.raw import RawError, read_raw

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
T0 = 290.0
MODES = ("hi", "lo")
DUT = "xdut"

# Relative slack on the sum of device noise powers against onoise_total.
SUM_TOLERANCE = 1e-3


def noise_figure_db(inoise, temp_c, resistance=50.0):
    """NF against a source at 290 K from the input-referred noise of a run at temp_c.

    inoise is referred to the source EMF and holds the source resistor's own
    noise at the circuit temperature, so that part is taken out and replaced
    by the 290 K one.
    """
    temp = temp_c + KELVIN
    if temp <= 0:
        raise ValueError(f"temperature {temp_c} C is below absolute zero")
    inoise = np.asarray(inoise, dtype=float)
    factor = 1 + (inoise ** 2 - 4 * BOLTZMANN * temp * resistance) / (4 * BOLTZMANN * T0 * resistance)
    if np.any(factor <= 0):
        raise ValueError("input noise lies below the source resistor's own noise, "
                         "check the temperature and source resistance")
    return 10 * np.log10(factor)


def read_noise(path):
    """The spectrum plot and, if the deck asked for summaries, the integrated plot."""
    spectrum = integrated = None
    for plot in read_raw(path):
        if "inoise_spectrum" in plot:
            spectrum = plot
        elif "onoise_total" in plot or "v(onoise_total)" in plot:
            integrated = plot
    if spectrum is None:
        raise RawError(f"{path}: no plot with inoise_spectrum")
    return spectrum, integrated


def _bare(name):
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def device_powers(plot, spectrum=None):
    """Integrated output noise power of every device, and the total.

    ngspice writes onoise_total_<device> for each device and then the parts of
    that device as onoise_total_<device>_<part> (thermal, 1overf, and for
    transistors one per noise source). Only the device totals are kept, and
    their sum is checked against onoise_total so that nothing is counted twice.

    With the spectrum plot given, each device's power is integrated here from
    its own density, because ngspice overstates the integrated total of OSDI
    devices (the rppd resistors) by several percent.
    """
    prefix = "onoise_total_"
    values = {_bare(name): float(np.asarray(vector).real[0]) for name, vector in plot.vectors.items()}
    if "onoise_total" not in values:
        raise RawError(f"{plot.name}: no onoise_total")
    total = values["onoise_total"] ** 2
    names = [name[len(prefix):] for name in values if name.startswith(prefix)]
    if not names:
        raise RawError(f"{plot.name}: no per-device noise, the deck must set pts_per_summary")

    known = set(names)
    powers = {}
    for name in names:
        is_part = any(name[:cut] in known and "." not in name[cut + 1:]
                      for cut in range(len(name)) if name[cut] == "_")
        if not is_part:
            powers[name] = values[prefix + name] ** 2

    # An off thick-oxide switch can leave NaN in ngspice's integrated total
    # at -40 C while every density stays finite, so the total is integrated
    # here too.
    if spectrum is not None:
        freq = np.asarray(spectrum["frequency"].real, dtype=float)
        for name in powers:
            density = np.asarray(spectrum[f"onoise_{name}"].real, dtype=float)
            powers[name] = float(np.trapezoid(density ** 2, freq))
        output = np.asarray(spectrum["onoise_spectrum"].real, dtype=float)
        total = float(np.trapezoid(output ** 2, freq))

    if not np.isfinite(total):
        raise RawError(f"{plot.name}: onoise_total is {total}")
    listed = sum(powers.values())
    if abs(listed - total) > SUM_TOLERANCE * total:
        raise RawError(f"{plot.name}: device noise powers add up to {listed:.4g} V^2, "
                       f"not onoise_total^2 = {total:.4g} V^2")
    return powers, total


def group_of(device, dut=DUT):
    """Group of a device: at most two instance levels below the DUT, or its own top-level name.

    ngspice names a device in a subcircuit as <letter>.<instances>.<device>,
    for example r.xdut.xcore.xin.r1.
    """
    parts = device.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    if parts[0] != dut:
        return parts[0]
    if len(parts) == 1:
        return dut
    instances = parts[1:-1]
    if not instances:
        return f"{dut}.{parts[-1]}"
    # An extracted cell is flat: its devices are numbered (x23) or keep their
    # block in a prefix (xbias_xqr3). Numbered ones are pooled in the cell.
    if len(instances) >= 2 and re.fullmatch(r"x\d+", instances[1]):
        return ".".join([dut, instances[0]])
    if len(instances) >= 2 and "_" in instances[1]:
        return ".".join([dut, instances[0], instances[1].split("_")[0]])
    return ".".join([dut] + instances[:2])


def shares(plot, dut=DUT, spectrum=None):
    """Percentage of the integrated output noise power in each group."""
    powers, total = device_powers(plot, spectrum)
    if total <= 0:
        raise RawError(f"{plot.name}: onoise_total is zero")
    groups = {}
    for device, power in powers.items():
        group = group_of(device, dut)
        groups[group] = groups.get(group, 0.0) + power
    return {group: 100 * power / total for group, power in sorted(groups.items())}


def noise_figures(path, mode, temp_c, resistance=50.0, with_shares=True, dut=DUT, rf_band=band.LB):
    spectrum, integrated = read_noise(path)
    freq = spectrum["frequency"].real
    nf = noise_figure_db(spectrum["inoise_spectrum"].real, temp_c, resistance)
    worst, _ = band.worst_in_band(freq, nf, rf_band.low, rf_band.high, "max")
    figures = {
        f"nf_{mode}_max_db": worst,
        f"nf_{mode}_{rf_band.label}_db": band.value_at(freq, nf, rf_band.centre),
    }
    if with_shares and integrated is not None:
        label = "" if mode == "hi" else f"{mode}_"
        for group, share in shares(integrated, dut, spectrum).items():
            figures[f"share_{label}{group.replace('.', '_')}_pct"] = share
    return figures


def temperature(option):
    if option is not None:
        return option
    text = os.environ.get("SIGNOFF_TEMP", "").strip()
    if not text:
        raise ValueError("no circuit temperature, give --temp or set SIGNOFF_TEMP")
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"SIGNOFF_TEMP={text!r} is not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dervish.noise",
                                     description="Noise figure and noise shares of the LNA.")
    parser.add_argument("folder", nargs="?", help="run folder holding noise_hi.raw and noise_lo.raw")
    parser.add_argument("--signoff", action="store_true", help="read $SIGNOFF_DIR")
    parser.add_argument("--temp", type=float, help="circuit temperature in C (default $SIGNOFF_TEMP)")
    parser.add_argument("--resistance", type=float, default=50.0, help="source resistance in ohm")
    parser.add_argument("--dut", default=DUT, help="instance name of the LNA in the testbench")
    band.add_band_option(parser)
    args = parser.parse_args(argv)

    try:
        if args.signoff:
            if args.folder:
                parser.error("--signoff takes no folder")
            folder = band.signoff_folder()
            if not (folder / "noise_hi.raw").is_file():
                raise RawError(f"{folder / 'noise_hi.raw'}: no such raw file")
        else:
            if not args.folder:
                parser.error("give a run folder or --signoff")
            folder = Path(args.folder)
        temp_c = temperature(args.temp)

        modes = [mode for mode in MODES if (folder / f"noise_{mode}.raw").is_file()]
        if not modes:
            raise RawError(f"{folder}: neither noise_hi.raw nor noise_lo.raw is present")
        figures = {}
        for mode in modes:
            figures.update(noise_figures(folder / f"noise_{mode}.raw", mode, temp_c,
                                         args.resistance, dut=args.dut, rf_band=args.band))
        band.print_figures(figures)
    except (ValueError, OSError) as error:
        print(f"dervish.noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
