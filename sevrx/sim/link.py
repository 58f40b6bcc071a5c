"""Transmitters, the coupled channel and the aggressors' receivers, as the lane sees them."""

from sevrx import tx
from sevrx.sim.constants import ROOT

SOURCES = [ROOT / "build/channel3.sp", ROOT / "bench/tx_model.sp"]
DRIVES = ("v", "a1", "a2")


def link_lines(drives, ac_victim=False):
    """Each drive's PWL into tx_model, channel3 from the three transmitters to rxv, and the aggressors terminated.

    drives maps v, a1 and a2 to differential open-circuit PWL points. The
    aggressors end in a matched termination and a pad's capacitance each leg.
    """
    lines = []
    for name in DRIVES:
        points = drives[name]
        ac = " AC 1" if ac_victim and name == "v" else ""
        lines.append(f"Vtx{name}_p src{name}_p 0{ac} PWL(\n{tx.pwl_text(points, 0.5)} )")
        lines.append(f"Vtx{name}_n src{name}_n 0 PWL(\n{tx.pwl_text(points, -0.5)} )")
        lines.append(f"Xtx{name} src{name}_p src{name}_n tx{name}_p tx{name}_n 0 tx_model")
    lines.append("Xch txv_p txv_n txa1_p txa1_n txa2_p txa2_n rxv_p rxv_n rxa1_p rxa1_n rxa2_p rxa2_n 0 channel3")

    # aggressor receivers
    for name in ("a1", "a2"):
        for leg in ("p", "n"):
            lines.append(f"Rt{name}{leg} rx{name}_{leg} vterm 50")
            lines.append(f"Ct{name}{leg} rx{name}_{leg} 0 150f")
    lines.append("Vterm vterm 0 0.5")
    return lines
