from dataclasses import dataclass

import numpy as np

BANDS = 16
CODES = (0.0, 64.0, 127.0)


class MapError(ValueError):
    pass


def _rows(rows, what):
    table = np.asarray(rows, dtype=float)
    if table.shape != (BANDS, len(CODES)):
        raise MapError(f"{what} must be {BANDS} rows of the frequencies at codes 0, 64 and 127, not {table.shape}")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise MapError(f"{what} holds a frequency that is not positive")
    return table


def _quadratic(points, code):
    """Lagrange quadratic through the frequencies at codes 0, 64 and 127."""
    x0, x1, x2 = CODES
    f0, f1, f2 = points
    return (f0 * (code - x1) * (code - x2) / ((x0 - x1) * (x0 - x2))
            + f1 * (code - x0) * (code - x2) / ((x1 - x0) * (x1 - x2))
            + f2 * (code - x0) * (code - x1) / ((x2 - x0) * (x2 - x1)))


@dataclass
class BandMap:
    """Ring frequency with vp at vmid for every band at DAC codes 0, 64 and 127.

    A second table at another temperature makes the frequency linear in temperature.
    """
    frequencies: list
    temperature: float = 25.0
    second: list = None
    second_temperature: float = None

    def __post_init__(self):
        self._table = _rows(self.frequencies, "the band map")
        self._second = None
        if self.second is not None:
            self._second = _rows(self.second, "the band map's second temperature")
            if self.second_temperature is None or self.second_temperature == self.temperature:
                raise MapError("the second table needs its own temperature")

    def frequency(self, band, code, temperature=None):
        band = int(band)
        if not 0 <= band < BANDS:
            raise MapError(f"band {band} does not exist")
        if not 0 <= code <= 127:
            raise MapError(f"code {code} is outside the DAC")
        f = _quadratic(self._table[band], code)
        if temperature is None or self._second is None or temperature == self.temperature:
            return float(f)
        hot = _quadratic(self._second[band], code)
        share = (temperature - self.temperature) / (self.second_temperature - self.temperature)
        return float(f + share * (hot - f))

    def as_dict(self):
        return {"frequencies": self._table.tolist(), "temperature": self.temperature,
                "second": None if self._second is None else self._second.tolist(),
                "second_temperature": self.second_temperature}

    @classmethod
    def from_dict(cls, data):
        return cls(data["frequencies"], data.get("temperature", 25.0), data.get("second"),
                   data.get("second_temperature"))

    @classmethod
    def geometric(cls, f_low, band_step, dac_span, bow=0.0, temperature=25.0):
        """Bands of equal ratio from f_low at band 0, code 0, each spanning dac_span.

        bow moves code 64 off the straight line, as a share of the span.
        """
        rows = []
        for band in range(BANDS):
            low = f_low * (1 + band_step) ** band
            high = low * (1 + dac_span)
            middle = low + (high - low) * (CODES[1] / CODES[2] + bow)
            rows.append((low, middle, high))
        return cls(rows, temperature)
