"""Pixel figures from the thermistor law, as model/bolometer.sp evaluates it."""

import math

KELVIN = 273.15


class Pixel:
    def __init__(self, r0, thermistor, reference, heat_capacity, conductance):
        for name, value in (("r0", r0), ("heat capacity", heat_capacity), ("conductance", conductance),
                            ("reference temperature", reference)):
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"pixel {name} must be positive: {value}")
        self.r0 = r0
        self.thermistor = thermistor
        self.reference = reference
        self.heat_capacity = heat_capacity
        self.conductance = conductance

    def resistance(self, celsius):
        kelvin = celsius + KELVIN
        if kelvin <= 0:
            raise ValueError(f"temperature below absolute zero: {celsius} C")
        return self.r0 * math.exp(self.thermistor * (1 / kelvin - 1 / self.reference))

    def tcr(self, celsius):
        return -self.thermistor / (celsius + KELVIN) ** 2

    def current(self, celsius, volts):
        return volts / self.resistance(celsius)

    def responsivity(self, celsius, volts, integration, capacitance):
        """Output volts per absorbed watt: the IR warms the pixel by P/G before the read."""
        return abs(self.tcr(celsius)) * self.current(celsius, volts) * integration / (self.conductance * capacitance)

    def heating_slope(self, celsius, volts):
        """Rise of the pixel current at the bias edge, A/s."""
        current = self.current(celsius, volts)
        return abs(self.tcr(celsius)) * volts * current ** 2 / self.heat_capacity

    def uncancelled(self, celsius, volts, bias, reset_end, sample, capacitance, step=5e-9):
        """Output from the self-heating alone (heated read less frozen read): the heat
        balance integrated from the bias edge, the extra current from the reset end
        to the sample."""
        if not bias <= reset_end <= sample:
            raise ValueError("the bias edge, reset end and sample must come in that order")
        start = self.current(celsius, volts)

        def rise_rate(rise):
            power = volts ** 2 / self.resistance(celsius + rise)
            return (power - self.conductance * rise) / self.heat_capacity

        def extra(rise):
            return self.current(celsius + rise, volts) - start

        steps = max(int(round((sample - bias) / step)), 1)
        step = (sample - bias) / steps
        rise, time, charge = 0.0, bias, 0.0
        for _ in range(steps):
            # RK4 on the rise, trapezoid on the charge inside the window
            k1 = rise_rate(rise)
            k2 = rise_rate(rise + step * k1 / 2)
            k3 = rise_rate(rise + step * k2 / 2)
            k4 = rise_rate(rise + step * k3)
            after = rise + step * (k1 + 2 * k2 + 2 * k3 + k4) / 6
            low, high = max(time, reset_end), min(time + step, sample)
            if high > low:
                share_low = (low - time) / step
                share_high = (high - time) / step
                value_low = extra(rise + (after - rise) * share_low)
                value_high = extra(rise + (after - rise) * share_high)
                charge += (high - low) * (value_low + value_high) / 2
            rise, time = after, time + step
        return charge / capacitance
