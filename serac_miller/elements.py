"""Kit elements of the support cells by kind, and the error of a bad sizing record or cell."""


class SizingError(ValueError):
    pass


# devices of the bias cell and the CM loops, by name: kind decides the element
SUPPORT_KINDS = {
    "nfet_01v8_lvt": "mos", "pfet_01v8_lvt": "mos", "cap_mim_m3_1": "capacitor",
    "res_high_po": "resistor",
}

# terminals of each kind of element
TERMINALS = {"mos": 4, "capacitor": 2, "resistor": 3}
