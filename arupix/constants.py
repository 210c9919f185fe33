BOLTZMANN_J_PER_K = 1.380649e-23
ELEMENTARY_CHARGE_C = 1.602176634e-19
# Frequency at which the device tables and the equations give a flicker noise density
FLICKER_FREQUENCY_HZ = 1e6
