"""Threshold flavour rule of the SAR register bit slice."""

from fnmatch import fnmatchcase

# Low-threshold devices only on the clock-to-Q path; every other group is standard.
CLOCK_TO_Q_GROUPS = (
    "clock_*", "gate_*", "master_latch_*", "master_header", "master_restore", "master_weak", "master_cut",
    "master_delay_p", "master_buffer_*",
    "slave_gate_*", "slave_latch_*", "slave_footer", "driver_*",
)
MODELS = {
    "sky130_fd_pr__nfet_01v8": ("nmos", False),
    "sky130_fd_pr__nfet_01v8_lvt": ("nmos", True),
    "sky130_fd_pr__pfet_01v8": ("pmos", False),
    "sky130_fd_pr__pfet_01v8_lvt": ("pmos", True),
}
LVT_PMOS_L_MIN_UM = 0.5
TOLERANCE_UM = 1e-9


class FlavourError(ValueError):
    """A device whose threshold flavour or length breaks the flavour rule."""


def on_clock_to_q(group):
    return any(fnmatchcase(group, pattern) for pattern in CLOCK_TO_Q_GROUPS)


def check(devices):
    """Refuse devices, given as (name, model, group, l in um), that break the rule."""
    faults = []
    for name, model, group, length in devices:
        if model not in MODELS:
            faults.append(f"{name}: model {model} is none of {', '.join(MODELS)}")
            continue
        polarity, low_threshold = MODELS[model]
        if low_threshold and not on_clock_to_q(group):
            faults.append(f"{name}: {model} is low-threshold but group {group} is off the clock-to-Q path")
        if not low_threshold and on_clock_to_q(group):
            faults.append(f"{name}: {model} is standard but group {group} is on the clock-to-Q path")
        if low_threshold and polarity == "pmos" and length < LVT_PMOS_L_MIN_UM - TOLERANCE_UM:
            faults.append(f"{name}: {model} has l = {length} um, under the {LVT_PMOS_L_MIN_UM} um "
                          f"least length of a low-threshold PMOS")
    if faults:
        raise FlavourError("flavour rule broken: " + "; ".join(faults))
