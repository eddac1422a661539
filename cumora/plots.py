import argparse
import os
import sys
from pathlib import Path

BLOCKS = ("rectifier", "limiter", "trimdiv", "bias")
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def layout_image(gds, png, size=640):
    """Writes a PNG of a whole GDS with the PDK's layer colours."""
    from klayout import lay

    if not gds.is_file():
        raise FileNotFoundError(f"{gds} does not exist; run make layout")
    if not LAYER_PROPERTIES.is_file():
        raise FileNotFoundError(f"{LAYER_PROPERTIES} does not exist; set PDK_ROOT")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), 0)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.timer()
    box = view.active_cellview().cell.dbbox().enlarged(0.02 * view.active_cellview().cell.dbbox().width())
    height = min(2 * size, max(1, round(size * box.height() / box.width())))
    view.save_image_with_options(str(png), size, height, 0, 0, 0, box, False)

# DATASHEET CURVES
def figure(title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    chart, axis = pyplot.subplots(figsize=(5.6, 3.6), dpi=100)
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3)
    return chart, axis


def save(chart, axis, png):
    axis.legend(fontsize=8)
    chart.tight_layout()
    chart.savefig(png)
    print(f"wrote {png}")


def transfer_curve(folder, png):
    import csv

    with open(folder / "transfer" / "transfer.csv") as table:
        rows = list(csv.DictReader(table))
    if not rows:
        raise ValueError(f"{folder / 'transfer' / 'transfer.csv'} holds no rows")
    chart, axis = figure("VDDR against input peak, tt (make curves)")
    for load, label in (("0", "no load"), ("2m", "2 mA")):
        points = sorted((float(row["peak"]), float(row["vddr_transistors"]), float(row["vddr_model"])) for row in rows if row["load"] == load)
        peak, transistors, envelope = zip(*points)
        axis.plot(peak, transistors, "o-", label=f"transistors, {label}")
        axis.plot(peak, envelope, "x--", label=f"model, {label}")
    axis.set_xlabel("differential input peak (V)")
    axis.set_ylabel("VDDR (V)")
    save(chart, axis, png)


def fitted_parameters(fit):
    from cumora.transfer import parameters_of

    return parameters_of((fit / "model.spice").read_text())


def shunt_curve(fit, png):
    import numpy as np

    from cumora import model

    parameters = fitted_parameters(fit)
    vddr, draw = model.read_runs(fit)["steps"]
    shunt = draw - model.quiescent_current(vddr, parameters["i_q0"], parameters["g_q"])
    current = np.geomspace(0.1e-3, 22e-3, 100)
    chart, axis = figure("VDDR against shunt current, tt, code 16 (make curves)")
    axis.semilogx(shunt * 1e3, vddr, "o", label="transistors, settled steps")
    axis.semilogx(current * 1e3, parameters["v_th"] + parameters["v_slope"] * np.log(current / model.SHUNT_THRESHOLD), "--", label="model")
    axis.set_xlabel("shunt current (mA)")
    axis.set_ylabel("VDDR (V)")
    save(chart, axis, png)


def regulation_curve(fit, png):
    import numpy as np

    from cumora import model

    parameters = fitted_parameters(fit)
    runs = model.read_runs(fit)
    chart, axis = figure("VOUT against VDDR, tt (make curves)")
    for name, load, label in (("supply_noload", 1e12, "no load"), ("supply_load", model.LOAD, "2 mA")):
        vddr, vout, _ = runs[name]
        axis.plot(vddr, vout, label=f"transistors, {label}")
        levels = np.linspace(1.5, 3.6, 100)
        axis.plot(levels, model.regulated(levels, load, parameters["v_reg"], parameters["r_out"], parameters["r_on"]), "--", label=f"model, {label}")
    axis.axhspan(1.746, 1.854, color="tab:green", alpha=0.1)
    axis.set_xlim(1.5, 3.6)
    axis.set_xlabel("VDDR (V)")
    axis.set_ylabel("VOUT (V)")
    save(chart, axis, png)


def powerup_curve(run, png):
    from cumora.raw import read

    time, waves = read(run / "powerup.raw")
    chart, axis = figure("Power-up from carrier start, tt, 2 mA (make curves)")
    for name in ("vddr", "vout", "pgood"):
        axis.plot(time * 1e6, waves[name], label=name.upper())
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    save(chart, axis, png)


def curves(folder):
    fit = folder / "model" / "spec" / "model" / "tt"
    transfer_curve(folder, Path("doc") / "curve_vddr_input.png")
    shunt_curve(fit, Path("doc") / "curve_vddr_shunt.png")
    regulation_curve(fit, Path("doc") / "curve_vout_vddr.png")
    powerup_curve(folder / "powerup" / "spec" / "powerup" / "tt_amp_4.93_iload_0.002", Path("doc") / "curve_powerup.png")


def main():
    parser = argparse.ArgumentParser(description="small PNG plots for the documents")
    parser.add_argument("--layouts", action="store_true", help="a picture of each drawn block")
    parser.add_argument("--curves", type=Path, help="the datasheet's curves from the runs of make curves in this folder")
    arguments = parser.parse_args()
    if not arguments.layouts and not arguments.curves:
        parser.error("name what to plot")
    if arguments.curves:
        curves(arguments.curves)
    if arguments.layouts:
        for block in BLOCKS:
            png = Path("doc") / f"layout_{block}.png"
            layout_image(Path("build/gds") / f"{block}.gds", png)
            print(f"wrote {png}")


if __name__ == "__main__":
    sys.exit(main())
