# TAC channel measurements

from tac.waves import MeasurementError

__all__ = ["MeasurementError"]
