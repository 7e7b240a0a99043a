K_BOLTZMANN = 1.380649e-23  # J/K, 2019 SI
Q_ELECTRON = 1.602176634e-19  # C, 2019 SI
T0_K = 300.15  # 27 C


class ZtcError(Exception):
    pass


def thermal_voltage(kelvin):
    return K_BOLTZMANN * kelvin / Q_ELECTRON


def kelvin(celsius):
    return celsius + 273.15
