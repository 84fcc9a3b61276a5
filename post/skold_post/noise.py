# Reading ngspice .noise output

import math
import re
from pathlib import Path


class NoiseError(Exception):
    """A .noise result that is missing, garbled or lacks what was asked of it."""


class Spectrum:
    """The spectral plot of one .noise run: frequency in Hz and each vector's density in V/sqrt(Hz)."""

    def __init__(self, frequency, vectors, origin):
        self.frequency = frequency
        self.vectors = vectors
        self.origin = origin

    def names(self):
        return [name for name, _ in self.vectors]

    def vector(self, name):
        found = [values for vector, values in self.vectors if vector == name]
        if len(found) != 1:
            raise NoiseError(f"{self.origin}: {len(found)} vectors named {name}")
        return found[0]

    def gain(self):
        """Output over input at the lowest frequency, from the total spectra."""
        output, referred = self.vector("onoise_spectrum")[0], self.vector("inoise_spectrum")[0]
        if not referred > 0:
            raise NoiseError(f"{self.origin}: the input-referred noise at {self.frequency[0]:g} Hz is {referred}")
        return output / referred

    def total(self):
        """The output noise in V^2, integrated over the run's band."""
        return integrate(self.frequency, self.vector("onoise_spectrum"))

    def devices(self):
        """{device vector: [its component vectors]}. A device with components has vectors named
        after it with a suffix; a vector without any (a resistor) is its own component."""
        names = [name for name in dict.fromkeys(self.names()) if name.startswith("onoise_") and name != "onoise_spectrum"]
        found = {}
        for name in names:
            if any(name.startswith(other + "_") for other in names if other != name):
                continue
            found[name] = [other for other in names if other.startswith(name + "_")] or [name]
        return found

    def thermal(self, instance):
        """The output noise in V^2 of every device under `instance` (a top-level instance such as
        xota_a), integrated over the band, flicker components left out."""
        wanted = instance.lower()
        total, seen = 0.0, 0
        for device, components in self.devices().items():
            path = device[len("onoise_"):].lower().split(".")
            if wanted not in path[:-1] and not (len(path) > 1 and path[1] == wanted):
                continue
            seen += 1
            for component in components:
                if component.endswith("_flicker"):
                    continue
                for vector, values in self.vectors:
                    if vector == component:
                        total += integrate(self.frequency, values)
        if not seen:
            raise NoiseError(f"{self.origin}: no device under {instance}")
        return total


def integrate(frequency, density):
    """Trapezoidal integral of density^2 over frequency, in V^2."""
    if len(frequency) < 2 or len(frequency) != len(density):
        raise NoiseError("a spectrum needs two or more points, as many densities as frequencies")
    total = 0.0
    for k in range(1, len(frequency)):
        step = frequency[k] - frequency[k - 1]
        if not step > 0:
            raise NoiseError(f"the frequency does not rise at point {k}")
        total += 0.5 * (density[k] ** 2 + density[k - 1] ** 2) * step
    return total


def read(path):
    """Read the spectral plot that ngspice's `write` left in an ASCII raw file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from None
    lines = text.split("\n")
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    if header.get("Plotname") != "Noise Spectral Density Curves":
        raise NoiseError(f"{path}: not the spectral plot of a .noise run (plot {header.get('Plotname')!r})")
    if header.get("Flags") != "real":
        raise NoiseError(f"{path}: not an ASCII raw file of real values (flags {header.get('Flags')!r})")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: no count of variables or points") from None

    # variable list, then each point as its index and one value a line
    names = []
    for line in lines[index + 1 : index + 1 + count]:
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise NoiseError(f"{path}: cannot read the variable line {line!r}")
        names.append(fields[1])
    index += 1 + count
    if len(names) != count or index >= len(lines) or lines[index].strip() != "Values:":
        raise NoiseError(f"{path}: the variable list is short or no values follow")
    words = " ".join(lines[index + 1 :]).split()
    if len(words) != points * (count + 1):
        raise NoiseError(f"{path}: {len(words)} values where {points} points of {count} variables need {points * (count + 1)}")
    columns = [[] for _ in names]
    for point in range(points):
        row = words[point * (count + 1) : (point + 1) * (count + 1)]
        if row[0] != str(point):
            raise NoiseError(f"{path}: point {point} is numbered {row[0]}")
        for column, word in zip(columns, row[1:]):
            try:
                value = float(word)
            except ValueError:
                raise NoiseError(f"{path}: {word!r} at point {point} is not a number") from None
            if not math.isfinite(value):
                raise NoiseError(f"{path}: {word} at point {point}")
            column.append(value)
    if names[0] != "frequency":
        raise NoiseError(f"{path}: the first variable is {names[0]}, not frequency")
    for needed in ("onoise_spectrum", "inoise_spectrum"):
        if needed not in names:
            raise NoiseError(f"{path}: no {needed}")
    return Spectrum(columns[0], list(zip(names[1:], columns[1:])), str(path))


def decibels(simulated, predicted):
    """10 log10 of simulated over predicted; both must be positive numbers."""
    for name, value in (("simulated", simulated), ("predicted", predicted)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise NoiseError(f"the {name} figure is {value!r}, not a positive number")
    return 10 * math.log10(simulated / predicted)


def within(difference_db, limit_db=1.0):
    """Whether a difference in dB lies within +-limit_db."""
    return abs(difference_db) <= limit_db


NAME = re.compile(r"^[a-z]\w*$")


def figure_lines(figures):
    """'name = value' lines in the order given, as signoff reads them."""
    lines = []
    for name, value in figures:
        if not NAME.match(name) or not math.isfinite(value):
            raise NoiseError(f"cannot print {name} = {value}")
        lines.append(f"{name} = {value:.6e}")
    return lines
