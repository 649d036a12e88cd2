from .runner import EDGES, SOLVER, T_START, Job, fill, instance, number, settle_time


class ArcMiss(Exception):
    pass


def capacitance_job(setup, pin, states, slew, load, solver=SOLVER):
    cell, conventions = setup.cell, setup.conventions
    vdd = conventions.vdd
    ramp = conventions.ramp(slew)
    stop = T_START + ramp + settle_time(load, setup.drive, setup.depth)
    lines, measures, names = [], [], []
    for k, side in enumerate(states):
        for edge in EDGES:
            tag = f"{edge}{k}"
            pins = {pin: f"pin_{tag}", cell.vdd: "vdd", cell.vss: "vss"}
            for p, level in side:
                pins[p] = "vdd" if level else "vss"
            for out in cell.outputs:
                if out == pin:
                    continue
                pins[out] = f"out_{tag}_{out}"
                lines.append(f"cload_{tag}_{out} out_{tag}_{out} 0 {number(load)}p")
            lines.append(f"vsense_{tag} in_{edge} pin_{tag} 0")
            lines.append(instance(cell, pins, tag))
            measures.append(f".meas tran q_{tag} integ i(vsense_{tag}) from={number(T_START)}n "
                            f"to={number(T_START + ramp)}n")
            names.append(f"q_{tag}")
    deck = fill("capacitance.sp", cell=cell.name, related=pin, slew_ns=number(slew),
                load_pf=number(load), model_lib=setup.model[0], model_section=setup.model[1],
                netlist=setup.netlist, temp=number(conventions.temp),
                options=solver.options(load, vdd), vdd=number(vdd),
                t_start=f"{number(T_START)}n", t_end=f"{number(T_START + ramp)}n",
                instances="\n".join(lines), step="1p", stop=f"{number(stop)}n",
                max_step=f"{number(solver.max_step(stop))}n", measures="\n".join(measures))
    return Job("capacitance", (cell.name, pin, setup.corner), deck, names)


def capacitance_values(states, values, vdd):
    """Charge drawn during the input ramp over the swing, per side state, in pF."""
    result = []
    for k, side in enumerate(states):
        rise = values[f"q_rise{k}"] / vdd * 1e12
        fall = -values[f"q_fall{k}"] / vdd * 1e12
        result.append((side, rise, fall))
    return result


def pin_capacitance(per_state):
    if not per_state:
        raise ArcMiss("no capacitance state")
    rise = max(r for _, r, _ in per_state)
    fall = max(f for _, _, f in per_state)
    if rise <= 0 or fall <= 0:
        raise ArcMiss(f"non-positive capacitance rise {rise:.4g} fall {fall:.4g} pF")
    return (rise + fall) / 2, rise, fall
