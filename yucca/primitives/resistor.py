def resistor_array(*a, **k):
    raise NotImplementedError
