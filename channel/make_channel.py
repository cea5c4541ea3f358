#!/usr/bin/env python3
# ==============================================================================
# make_channel.py : writes the channel ladder netlist from RLGC values
# ==============================================================================

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import rlgc

DEFAULT_CONFIG = pathlib.Path(__file__).resolve().parent / "channel.toml"


def value(number):
    return f"{number:.6g}"


def node(line, index, channel):
    if index == 0:
        return rlgc.NEAR_PORTS[line]
    if index == channel.sections:
        return rlgc.FAR_PORTS[line]
    return f"n{line + 1}_{index}"


# ------------------------------------------------------------------------------
# Ladder
# ------------------------------------------------------------------------------

def series_elements(channel, index, skin, weight):
    """External L of every line in section index, with the lumped loss when weight > 0."""
    step = channel.length / channel.sections
    lines = []
    for line in range(4):
        start, end = node(line, index - 1, channel), node(line, index, channel)
        tag = f"{line + 1}_{index}"
        inductance = value(channel.inductance[line, line] * step)
        if weight == 0:
            lines.append(f"l{tag} {start} {end} {inductance}")
            continue
        chain = [start, f"a{tag}", f"b{tag}"]
        chain += [f"s{tag}_{k}" for k in range(1, len(skin))] + [end]
        lines.append(f"l{tag} {chain[0]} {chain[1]} {inductance}")
        lines.append(f"r{tag} {chain[1]} {chain[2]} {value(channel.r_dc * step * weight)}")
        for k, (resistance, branch) in enumerate(skin):
            lines.append(f"rs{tag}_{k + 1} {chain[k + 2]} {chain[k + 3]} "
                         f"{value(resistance * step * weight)}")
            lines.append(f"ls{tag}_{k + 1} {chain[k + 2]} {chain[k + 3]} "
                         f"{value(branch * step * weight)}")
    for first in range(4):
        for second in range(first + 1, 4):
            mutual = channel.inductance[first, second]
            if mutual == 0.0:
                continue
            coupling = mutual / np.sqrt(channel.inductance[first, first]
                                        * channel.inductance[second, second])
            lines.append(f"k{first + 1}{second + 1}_{index} l{first + 1}_{index} "
                         f"l{second + 1}_{index} {value(coupling)}")
    return lines


def capacitor_branches(name, plus, minus, capacitance, dielectric, weight):
    base, branches = dielectric
    lines = [f"c{name} {plus} {minus} {value(capacitance * base)}"]
    if weight == 0:
        return lines
    for k, (share, tau) in enumerate(branches, start=1):
        middle = f"d{name}_{k}"
        branch = share * capacitance * weight
        lines.append(f"rd{name}_{k} {plus} {middle} {value(tau / branch)}")
        lines.append(f"cd{name}_{k} {middle} {minus} {value(branch)}")
    return lines


def shunt_elements(channel, index, dielectric, weight):
    """Capacitors of node index to vss and between lines, lossy when weight > 0."""
    step = channel.length / channel.sections
    if index in (0, channel.sections):
        step *= 0.5
    lines = []
    to_ground = channel.capacitance.sum(axis=1)
    for line in range(4):
        lines += capacitor_branches(f"g{line + 1}_{index}", node(line, index, channel), "vss",
                                    to_ground[line] * step, dielectric, weight)
    for first in range(4):
        for second in range(first + 1, 4):
            mutual = -channel.capacitance[first, second]
            if mutual == 0.0:
                continue
            lines += capacitor_branches(f"m{first + 1}{second + 1}_{index}",
                                        node(first, index, channel),
                                        node(second, index, channel),
                                        mutual * step, dielectric, weight)
    return lines


def loss_weights(channel):
    """Share of the distributed loss lumped at each node and in each section."""
    every = channel.loss_every
    nodes = np.zeros(channel.sections + 1)
    sections = np.zeros(channel.sections + 1)
    if every == 1:
        nodes[:] = 1.0
        sections[1:] = 1.0
    else:
        nodes[every // 2::every] = every
        sections[(every - 1) // 2 + 1::every] = every
    return nodes, sections


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def netlist(channel, config_name, file_name):
    skin = channel.skin_fit()
    dielectric = channel.dielectric_fit()
    ports = " ".join(rlgc.NEAR_PORTS[:2] + rlgc.FAR_PORTS[:2]
                     + rlgc.NEAR_PORTS[2:] + rlgc.FAR_PORTS[2:]) + " vss"
    text = [
        "* ==============================================================================",
        f"* {file_name} : channel ladder, generated by channel/make_channel.py",
        "* ==============================================================================",
        f"* Generated from {config_name}. Do not edit and do not commit.",
        f"* {channel.sections} sections over {channel.length * 1e3:g} mm, loss lumped every "
        f"{channel.loss_every}, {len(skin)} skin and {len(dielectric[1])} dielectric branches.",
        "",
        f".subckt channel {ports}",
        "",
        "* ---- end capacitance, receiver pads and aggressor driver ----",
    ]
    for port in rlgc.FAR_PORTS:
        text.append(f"x_cfar_{port} {port} vss cparasitic c={value(channel.far)}")
    for port in rlgc.NEAR_PORTS[2:]:
        text.append(f"x_cnear_{port} {port} vss cparasitic c={value(channel.aggressor_near)}")

    node_loss, section_loss = loss_weights(channel)
    for index in range(channel.sections + 1):
        text += ["", f"* ---- node {index} ----"]
        if index > 0:
            text += series_elements(channel, index, skin, section_loss[index])
        text += shunt_elements(channel, index, dielectric, node_loss[index])

    text += ["", ".ends channel", ""]
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser(description="Write the channel ladder netlist.")
    parser.add_argument("config", type=pathlib.Path, nargs="?", default=DEFAULT_CONFIG)
    parser.add_argument("output", type=pathlib.Path)
    arguments = parser.parse_args()

    try:
        channel = rlgc.load(arguments.config)
        text = netlist(channel, arguments.config.name, arguments.output.name)
    except rlgc.ChannelError as error:
        print(f"make_channel: {error}", file=sys.stderr)
        return 1

    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
