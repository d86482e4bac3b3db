# Supply power

from tac.waves import time_mean


def mean_power(time, current, vdd, start, stop):
    return vdd * time_mean(time, current, start, stop, "ivdd")
