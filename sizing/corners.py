"""Corner headers for the sizing decks: the kit's models for a named corner of the specification.

The sizing tables are design aids, not sign-off runs: they load the same continuous model files of the
kit (libs.tech/combined) that the sign-off tool loads for the corner of the same name, so that a table
point and a bench speak of the same devices.
"""
import os

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"))
COMBINED = os.path.join(PDK, "libs.tech", "combined")

# name: (process, vdd, temp, res, cap), as in signoff/giltune.limits.toml
CORNERS = {
    "tt": ("tt", 1.80, 27, "nom", "nom"),
    "ss_hot": ("ss", 1.62, 105, "low", "high"),
    "ss_cold": ("ss", 1.62, -40, "high", "high"),
    "ss_hot_rclow": ("ss", 1.62, 105, "low", "low"),
    "ff_cold": ("ff", 1.98, -40, "high", "low"),
}

RESCAP = {"nom": "typical", "low": "low", "high": "high"}


def header(name):
    """ngspice lines that load the kit's models for corner `name` and set .temp and the parameter vdd."""
    proc, vdd, temp, res, cap = CORNERS[name]
    c = COMBINED
    rc = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    lines = [
        f"* corner {name}: {proc}, {vdd} V, {temp} C, res {res}, cap {cap}",
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {c}/continuous/parameters_fet_{proc}.spice",
        f".include {c}/continuous/parameters_res_{res}.spice",
        f".include {c}/continuous/parameters_cap_{cap}.spice",
    ]
    for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {c}/continuous/models_{m}.spice")
    lines += [
        f".include {c}/corners/{proc}.spice",
        f".include {c}/corners/{proc}/specialized_cells.spice",
        f".include {c}/rescap/{rc}.spice",
        f".include {c}/rescap/{rc}__lin.spice",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n"
