import sys
from dataclasses import replace

from pclk.model import ModelError, load_parameters, simulate
from pclk.sizing import SizingError, need, printed_figures

EXCHANGE_LIMIT = 0.02e-12   # C a period that a gate may move in or out of its tank


def recycled(params, figures):
    """Model parameters with gate recycling as the block bench measured it.

    The drive falls by the bench's net saving, and each tank takes the net charge that its gate
    leaves in it every period (the bench prints what the gate takes out).
    """
    saving, out_of_t1, out_of_t3 = need(figures, ["saving_fj", "exchange_t1_fc", "exchange_t3_fc"],
                                        "gate_recycle")
    drive = params.driver_energy - saving * 1e-15
    if drive <= 0:
        raise SizingError(f"drive energy would read {drive:.3g} J")
    return replace(params, driver_energy=drive,
                   tank_charge=(-out_of_t1 * 1e-15, 0.0, -out_of_t3 * 1e-15))


def compare(params, figures):
    changed = recycled(params, figures)
    plain = simulate(params).figures()
    stepped = simulate(changed).figures()
    worst_exchange = max(abs(charge) for charge in changed.tank_charge)
    return {
        "energy_plain_pct": plain["energy_pct"],
        "energy_recycled_pct": stepped["energy_pct"],
        "plateau_plain_vdd": plain["plateau_err_vdd"],
        "plateau_recycled_vdd": stepped["plateau_err_vdd"],
        "exchange_max_pc": worst_exchange * 1e12,
        "exchange_allowed": float(worst_exchange <= EXCHANGE_LIMIT),
    }


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m pclk.recycle MODEL_PARAMETERS.json GATE_RECYCLE_RUN.log",
              file=sys.stderr)
        return 2
    try:
        figures = compare(load_parameters(argv[1]), printed_figures(argv[2]))
    except (ModelError, SizingError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
