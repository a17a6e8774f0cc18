"""Jitter bench: added rms jitter of the worst output, 1 kHz to 100 MHz, from .noise.

The worst output is ph_p7, whose path takes the lag stage at every level, and it is
taken with vctrl at 0 V, where the varactors slow every edge most. Each node on the
path is biased at its trip point with its cell alone, its own devices' noise is
read from .noise, and the slew rate comes from a transient of the whole path.
An extracted phase_tree is flat, so its path nets are found by name and by
their drivers, and the noise of each node still comes from stage_lag alone.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .edges import crossings
from .jitter import path_rms_ps, path_variances
from .netlist import flat_path, inverter_chain, own_devices, read_subcircuits
from .waveform import MeasurementError, column, read_table

LO_PEAK_V = 0.3
SOURCE_OHM = 50
SLEW_CYCLES = 7
MOS_SOURCES = {"id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}
INPUT_STAGE = "xinput"
TREE_PATH = ["xbranch1_1", "xbranch1_2", "xbranch1_3", "xbranch1_4", "xbranch11_1", "xbranch11_2", "xleaf7"]
RECEIVER_NETS = ["lo_p", "lo_n", "rx_p", "rx_n", "vdd", "0"]
BUFFER_NETS = ["leaf_p7", "leaf_n7", "ph_p7", "ph_n7", "vctrl", "vdd", "0"]
BUFFER_BIAS_NETS = ["in", "in", "out_p", "out_n", "vctrl", "vdd", "0"]
STAGE_NETS = ["in", "in", "out_p", "out_n", "vctrl", "vdd", "0"]
MIXER_LOAD = "sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58"


def deck(title, header, netlist, body, control):
    return "\n".join([title, f".include {header}", f".include {netlist}", *body, ".control", "set num_threads=1",
                      *control, ".endc", ".end", ""])


def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "error" in (done.stdout + done.stderr).lower():
        raise MeasurementError(f"ngspice failed on {name}; see {name}.log")


def outer_net(cells, parent, instance, node):
    """The net that a probe inside an instance reaches: a port becomes the parent's net."""
    ports = cells[instance[1]][0]
    if node not in ports:
        return f"{instance[0]}.{node}"
    outer = instance[2][ports.index(node)]
    return outer if parent is None else f"{parent}.{outer}"


def tree_path_nets(cells, devices, stage):
    """Nets of the tree path inside phase_tree, input stage first, from its stage instances or,
    extracted, from its flat nets."""
    path = [INPUT_STAGE, *TREE_PATH]
    if not any(device.model in cells for device in devices):
        return flat_path(devices, path, stage, cells["stage_lag"][0])
    instances = {device.name: device for device in devices}
    nets = []
    for instance in path:
        model = "stage_lead" if instance == INPUT_STAGE else "stage_lag"
        if instance not in instances or instances[instance].model != model:
            raise MeasurementError(f"phase_tree has no {model} instance {instance}")
        nets += [outer_net(cells, None, (instance, model, instances[instance].nodes), node) for node in stage]
    return nets


def slew_rates(folder, header, netlist, vdd, flo, probes):
    """Smaller of the rising and falling slew rates at vdd/2 of each probed node, in V/s."""
    loads = [f"xbuf{leaf} leaf_p{leaf} leaf_n{leaf} ph_p{leaf} ph_n{leaf} vctrl vdd 0 out_buf" for leaf in range(8)]
    loads += [f"xload_{side}{leaf} 0 ph_{side}{leaf} 0 0 {MIXER_LOAD}" for side in "pn" for leaf in range(8)]
    leaves = " ".join([f"leaf_p{leaf}" for leaf in range(8)] + [f"leaf_n{leaf}" for leaf in range(8)])
    body = [f"vdd vdd 0 {vdd}", "vctrl vctrl 0 0",
            f"vlo_p lo_src_p 0 sin(0 {LO_PEAK_V} {flo})", f"vlo_n lo_src_n 0 sin(0 {-LO_PEAK_V} {flo})",
            f"rlo_p lo_src_p lo_p {SOURCE_OHM}", f"rlo_n lo_src_n lo_n {SOURCE_OHM}",
            "xrx lo_p lo_n rx_p rx_n vdd 0 lo_rx",
            f"xtree rx_p rx_n vctrl {leaves} rep rep_n grd grd_n ref ref_n vdd 0 phase_tree",
            "xpd rep rep_n grd grd_n ref ref_n vctrl 0 pd_early pd_guard vdd 0 phase_det", *loads,
            f".tran 2p {SLEW_CYCLES / flo}"]
    names = " ".join(f"v({probe})" for probe in probes)
    run(folder, "slew", deck("jitter bench: edges of the worst path", header, netlist, body,
                             ["run", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
                              f"wrdata slew.data {names}"]))
    table = read_table(folder / "slew.data")
    time = column(table, "time")
    late = time > (SLEW_CYCLES - 3) / flo
    rates = {}
    for probe in probes:
        volts = column(table, probe)
        slope = np.gradient(volts, time)
        edges = [np.interp(crossings(time[late], volts[late], vdd / 2, rising), time, slope) for rising in (True, False)]
        if min(len(edge) for edge in edges) < 2:
            raise MeasurementError(f"{probe} does not switch through vdd/2")
        rates[probe] = min(np.min(np.abs(edge)) for edge in edges)
    return rates


def node_spectra(folder, name, header, netlist, vdd, body, node, instance, own, bias=True):
    """White and flicker densities, V^2/Hz, of the node's own devices at its trip point."""
    search = []
    if bias:
        search = [f"dc vin 0 {vdd} 1m", f"meas dc at1 when v({node})={vdd / 2}",
                  "let low = at1 - 2m", "let high = at1 + 2m", "dc vin $&low $&high 1u",
                  f"meas dc at2 when v({node})={vdd / 2}",
                  "let low = at2 - 2u", "let high = at2 + 2u", "dc vin $&low $&high 1n",
                  f"meas dc at3 when v({node})={vdd / 2}", "alter vin dc = $&at3"]
    control = ["option noisedetails", *search, "op", f"print v({node})",
               f"noise v({node}) vin dec 20 100 100g 1",
               "setplot previous", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
               f"wrdata {name}.data all"]
    run(folder, name, deck(f"jitter bench: noise of {node}", header, netlist, body, control))
    table = read_table(folder / f"{name}.data")
    frequency = column(table, "frequency")
    white = np.zeros_like(frequency)
    flicker = np.zeros_like(frequency)
    prefix = instance
    used = set()
    for vector, density in table.items():
        named = re.match(r"onoise[._][a-z]\.(.+)$", vector)
        if not named:
            continue
        path = named[1]
        device = next((item for item in own if path.startswith(f"{prefix}.{item}.")), None)
        if device is None:
            continue
        last = path.rsplit(".", 1)[1]
        if last == "1overf" or last.endswith("_1overf"):
            flicker += density ** 2
            used.add(device)
        elif last in MOS_SOURCES or last.endswith("_thermal"):
            white += density ** 2
            used.add(device)
    if used != set(own):
        raise MeasurementError(f"no noise read for {sorted(set(own) - used)} at {node}")
    return frequency, white, flicker


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        flo = float(os.environ["SIGNOFF_FLO_MHZ"]) * 1e6
    except (KeyError, ValueError) as error:
        print(f"jitter: environment: {error}", file=sys.stderr)
        return 1
    try:
        cells = read_subcircuits(Path(netlist).read_text())
        for needed in ("lo_rx", "stage_lag", "stage_lead", "out_buf", "phase_tree", "phase_det"):
            if needed not in cells:
                raise MeasurementError(f"the netlist has no {needed}" + (
                    "; an extracted phase_tree brings no stage cells, so the bench must list them"
                    if needed.startswith("stage") else ""))

        # PATH
        receiver = ["g_p", *inverter_chain(cells["lo_rx"][1], "lo_p", "out_p")]
        stage = inverter_chain(cells["stage_lag"][1], "in_p", "out_p")
        copy = inverter_chain(cells["stage_lead"][1], "in_p", "out_p")
        buffer_copy = next(device for device in cells["out_buf"][1] if device.model == "stage_lead")
        copy_out = outer_net(cells, None, (buffer_copy.name, "stage_lead", buffer_copy.nodes), "out_p")
        buffer = inverter_chain(cells["out_buf"][1], copy_out, "out_p")
        probes = [f"xrx.{node}" for node in receiver]
        if copy != stage:
            raise MeasurementError("stage_lead and stage_lag name their inverter nodes differently")
        probes += [f"xtree.{instance}.{node}" for instance in [INPUT_STAGE, *TREE_PATH] for node in stage]
        probes += [f"xbuf7.{buffer_copy.name}.{node}" for node in copy]
        probes += [f"xbuf7.{node}" for node in buffer]
        nets = {f"xrx.{node}": outer_net(cells, None, ("xrx", "lo_rx", RECEIVER_NETS), node) for node in receiver}
        tree_ports, tree_devices = cells["phase_tree"]
        path = [(instance, node) for instance in [INPUT_STAGE, *TREE_PATH] for node in stage]
        for (instance, node), net in zip(path, tree_path_nets(cells, tree_devices, stage)):
            nets[f"xtree.{instance}.{node}"] = net if net in tree_ports else f"xtree.{net}"
        for node in copy:
            inner = outer_net(cells, None, (buffer_copy.name, "stage_lead", buffer_copy.nodes), node)
            nets[f"xbuf7.{buffer_copy.name}.{node}"] = outer_net(cells, None, ("xbuf7", "out_buf", BUFFER_NETS), inner) \
                if inner in cells["out_buf"][0] else f"xbuf7.{inner}"
        nets |= {f"xbuf7.{node}": outer_net(cells, None, ("xbuf7", "out_buf", BUFFER_NETS), node) for node in buffer}
        rates = slew_rates(folder, header, netlist, vdd, flo, sorted(set(nets.values())))
        slews = {probe: rates[net] for probe, net in nets.items()}

        # NOISE AT THE TRIP POINTS
        spectra = {}
        receiver_body = [f"vdd vdd 0 {vdd}", "vin lo_src 0 dc 0 ac 1", f"rlo_p lo_src lo_p {SOURCE_OHM}",
                         f"rlo_n 0 lo_n {SOURCE_OHM}", "xrx lo_p lo_n rx_p rx_n vdd 0 lo_rx",
                         "xl1 rx_p rx_n l1p l1n 0 vdd 0 stage_lead"]
        for node in receiver[:2]:
            spectra[f"xrx.{node}"] = node_spectra(folder, f"noise_rx_{node}", header, netlist, vdd, receiver_body,
                                                  outer_net(cells, None, ("xrx", "lo_rx", RECEIVER_NETS), node), "xrx",
                                                  own_devices(cells["lo_rx"][1], node), bias=False)
        # The coupling capacitors block DC, so the search drives g_p and g_n through 50 ohm each by
        # their hierarchical names, which ngspice joins to the nets inside xrx. Both sides then sit
        # at the same point, as at an edge of the differential LO.
        squaring_body = [f"vdd vdd 0 {vdd}", "vin bias 0 dc 0 ac 1",
                         *(f"rbias_{side} bias xrx.g_{side} {SOURCE_OHM}" for side in "pn"),
                         f"rlo_p 0 lo_p {SOURCE_OHM}", f"rlo_n 0 lo_n {SOURCE_OHM}",
                         "xrx lo_p lo_n rx_p rx_n vdd 0 lo_rx", "xl1 rx_p rx_n l1p l1n 0 vdd 0 stage_lead"]
        for node in receiver[2:]:
            spectra[f"xrx.{node}"] = node_spectra(folder, f"noise_rx_{node}", header, netlist, vdd, squaring_body,
                                                  outer_net(cells, None, ("xrx", "lo_rx", RECEIVER_NETS), node), "xrx",
                                                  own_devices(cells["lo_rx"][1], node))
        stage_body = [f"vdd vdd 0 {vdd}", "vctrl vctrl 0 0", "vin in 0 dc 0 ac 1",
                      f"xs {' '.join(STAGE_NETS)} stage_lag",
                      "xl1 out_p out_n l1p l1n vctrl vdd 0 stage_lead", "xl2 out_p out_n l2p l2n vctrl vdd 0 stage_lead"]
        for node in stage:
            spectrum = node_spectra(folder, f"noise_stage_{node}", header, netlist, vdd, stage_body,
                                    outer_net(cells, None, ("xs", "stage_lag", STAGE_NETS), node), "xs",
                                    own_devices(cells["stage_lag"][1], node))
            for instance in TREE_PATH:
                spectra[f"xtree.{instance}.{node}"] = spectrum
        buffer_body = [f"vdd vdd 0 {vdd}", "vctrl vctrl 0 0", "vin in 0 dc 0 ac 1",
                       f"xb {' '.join(BUFFER_BIAS_NETS)} out_buf",
                       f"xload_p 0 out_p 0 0 {MIXER_LOAD}", f"xload_n 0 out_n 0 0 {MIXER_LOAD}"]
        for node in copy:
            inner = outer_net(cells, None, (buffer_copy.name, "stage_lead", buffer_copy.nodes), node)
            net = outer_net(cells, None, ("xb", "out_buf", BUFFER_BIAS_NETS), inner) \
                if inner in cells["out_buf"][0] else f"xb.{inner}"
            spectra[f"xbuf7.{buffer_copy.name}.{node}"] = node_spectra(
                folder, f"noise_copy_{node}", header, netlist, vdd, buffer_body, net, f"xb.{buffer_copy.name}",
                own_devices(cells["stage_lead"][1], node))
            # the input stage is the same cell, and its noise is taken from the buffer's copy
            spectra[f"xtree.{INPUT_STAGE}.{node}"] = spectra[f"xbuf7.{buffer_copy.name}.{node}"]
        for node in buffer:
            spectra[f"xbuf7.{node}"] = node_spectra(folder, f"noise_buf_{node}", header, netlist, vdd, buffer_body,
                                                    outer_net(cells, None, ("xb", "out_buf", BUFFER_BIAS_NETS), node),
                                                    "xb", own_devices(cells["out_buf"][1], node))

        # SUM
        variances = path_variances(probes, spectra, slews, flo)
        for probe, variance in zip(probes, variances):
            print(f"{probe}: slew {slews[probe] * 1e-9:.2f} V/ns, {np.sqrt(variance) * 1e15:.1f} fs rms")
        rms = path_rms_ps(variances)
    except (MeasurementError, OSError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1
    print(f"rms_ps = {rms:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
