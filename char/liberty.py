"""Liberty writer: one library per corner holding every characterised cell."""

from sim.cell import CLOCK, OUTPUT
from sim.spice import SimulationError

from .measure import CONSTRAINT_SLEWS, LOADS, SLEWS


def numbers(values):
    return ", ".join(f"{value:.6f}" for value in values)


def table(name, template, rows, index_1, index_2=None, indent="                "):
    lines = [f"{indent}{name} (\"{template}\") {{", f"{indent}    index_1 (\"{numbers(index_1)}\");"]
    if index_2 is not None:
        lines.append(f"{indent}    index_2 (\"{numbers(index_2)}\");")
        rows = [f"\"{numbers(row)}\"" for row in rows]
        separator = ", \\\n" + indent + "        "
        lines.append(f"{indent}    values ({separator.join(rows)});")
    else:
        lines.append(f"{indent}    values (\"{numbers(rows)}\");")
    lines.append(f"{indent}}}")
    return lines


def liberty_function(cell):
    """Z while CLK is high, and 0 while CLK is low."""
    return f"{CLOCK}&({cell.function.replace(' ', '')})"


def when(clock_level, state):
    """A Liberty condition on CLK (left out for None) and every input."""
    literals = [] if clock_level is None else [CLOCK if clock_level else f"!{CLOCK}"]
    literals += [pin if level else f"!{pin}" for pin, level in state.items()]
    return "&".join(literals)


def sleep_level(leakage):
    """The CLK level whose worst leakage state is lower; a tie goes to CLK low."""
    worst = {}
    for level in (0, 1):
        values = [entry["nw"] for entry in leakage if entry["clk"] == level]
        if not values:
            raise SimulationError(f"no leakage state with CLK {'high' if level else 'low'}")
        worst[level] = max(values)
    return (1 if worst[1] < worst[0] else 0), worst


def cell_group(cell, result):
    tables = result["tables"]
    lines = [f"    cell (\"{cell.name}\") {{"]
    level, worst = sleep_level(result["leakage"])
    lines.append(f"        /* sleep state: CLK {'high' if level else 'low'} (worst leakage {worst[level]:.4f} nW, "
                 f"against {worst[1 - level]:.4f} nW with CLK {'low' if level else 'high'}) */")
    lines.append(f"        area : {cell.area:.4f};")
    average = sum(entry["nw"] for entry in result["leakage"]) / len(result["leakage"])
    lines.append(f"        cell_leakage_power : {average:.6f};")
    for entry in result["leakage"]:
        lines += ["        leakage_power () {", f"            value : {entry['nw']:.6f};",
                  f"            when : \"{when(entry['clk'], entry['state'])}\";", "        }"]

    for name, kind, voltage in (("VGND", "primary_ground", "VGND"), ("VNB", "pwell", "VNB"),
                                ("VPB", "nwell", "VPB"), ("VPWR", "primary_power", "VPWR")):
        lines += [f"        pg_pin (\"{name}\") {{", f"            pg_type : \"{kind}\";",
                  f"            voltage_name : \"{voltage}\";"]
        if kind in ("pwell", "nwell"):
            lines.append("            physical_connection : \"device_layer\";")
        lines.append("        }")

    pins = result["pins"]
    for pin in [CLOCK, *cell.inputs]:
        measured = pins[pin]
        rise = measured["rise_capacitance"][0]
        fall = measured["fall_capacitance"][0]
        lines += [f"        pin (\"{pin}\") {{", "            direction : \"input\";",
                  f"            capacitance : {max(rise, fall):.6f};",
                  f"            rise_capacitance : {rise:.6f};", f"            fall_capacitance : {fall:.6f};",
                  "            related_ground_pin : \"VGND\";", "            related_power_pin : \"VPWR\";",
                  "            max_transition : 1.500000;"]
        if pin == CLOCK:
            lines += ["            clock : \"true\";",
                      f"            min_pulse_width_high : {result['pulse_widths']['high']:.6f};",
                      f"            min_pulse_width_low : {result['pulse_widths']['low']:.6f};"]
        falling = measured["fall_energy"]
        if pin == CLOCK:
            # the foot node's charge after an evaluation that left Z low, which no Z arc holds
            falling = [value + result["foot_energy"] for value in falling]
        lines.append("            internal_power () {")
        lines += table("rise_power", "ibkeep_power_7", measured["rise_energy"], SLEWS)
        lines += table("fall_power", "ibkeep_power_7", falling, SLEWS)
        lines.append("            }")
        if pin != CLOCK:
            constraints = result["constraints"][pin]
            for kind, groups in (("setup_rising", (("rise_constraint", "setup_rise"),
                                                    ("fall_constraint", "setup_fall"))),
                                 ("hold_rising", (("fall_constraint", "hold_rise"),)),
                                 ("hold_falling", (("rise_constraint", "hold_fall"),))):
                lines += ["            timing () {", f"                related_pin : \"{CLOCK}\";",
                          f"                timing_type : \"{kind}\";"]
                for group, key in groups:
                    lines += table(group, "ibkeep_constraint_2x2", constraints[key], CONSTRAINT_SLEWS,
                                   CONSTRAINT_SLEWS, indent="                ")
                lines.append("            }")
        lines.append("        }")

    lines += [f"        pin (\"{OUTPUT}\") {{", "            direction : \"output\";",
              f"            function : \"{liberty_function(cell)}\";",
              f"            max_capacitance : {LOADS[-1]:.6f};", "            max_transition : 1.500000;",
              "            related_ground_pin : \"VGND\";", "            related_power_pin : \"VPWR\";",
              "            internal_power () {", f"                related_pin : \"{CLOCK}\";"]
    lines += table("rise_power", "ibkeep_power_7x7", tables["rise_energy"], SLEWS, LOADS)
    lines += table("fall_power", "ibkeep_power_7x7", tables["fall_energy"], SLEWS, LOADS)
    lines.append("            }")
    # Each CLK arc names the input state it was measured in, the slowest one found. The precharge arc is
    # given in the fastest state as well, because a hold check at a flip-flop capturing Z takes the least.
    groups = [("rising_edge", tables["rise_state"],
               (("cell_rise", "cell_rise"), ("rise_transition", "rise_transition"))),
              ("falling_edge", tables["fall_state"],
               (("cell_fall", "cell_fall"), ("fall_transition", "fall_transition")))]
    if tables["fastest_fall_state"] != tables["fall_state"]:
        groups.append(("falling_edge", tables["fastest_fall_state"],
                       (("cell_fall", "cell_fall_fastest"), ("fall_transition", "fall_transition_fastest"))))
    for kind, state, arcs in groups:
        condition = when(None, state)
        lines += ["            timing () {", f"                related_pin : \"{CLOCK}\";",
                  f"                timing_type : \"{kind}\";", f"                when : \"{condition}\";",
                  f"                sdf_cond : \"{condition}\";"]
        for group, key in arcs:
            lines += table(group, "ibkeep_delay_7x7", tables[key], SLEWS, LOADS)
        lines.append("            }")

    # an input that rises while CLK is high
    for pin in cell.inputs:
        arcs = result["input_arcs"][pin]
        lines += ["            timing () {", f"                related_pin : \"{pin}\";",
                  "                timing_type : \"combinational\";", "                timing_sense : \"positive_unate\";"]
        lines += table("cell_rise", "ibkeep_delay_7x7", arcs["cell_rise"], SLEWS, LOADS)
        lines += table("rise_transition", "ibkeep_delay_7x7", arcs["rise_transition"], SLEWS, LOADS)
        lines.append("            }")
    lines += ["        }", "    }"]
    return lines


def library(corner, cells, results, command):
    """Liberty text for one corner. cells and results are in the same order."""
    name = f"ibkeep__{corner.name}"
    lines = [f"/* {name}, written by {command} */",
             f"library (\"{name}\") {{",
             "    technology (\"cmos\");",
             "    delay_model : \"table_lookup\";",
             "    time_unit : \"1ns\";",
             "    voltage_unit : \"1V\";",
             "    current_unit : \"1mA\";",
             "    leakage_power_unit : \"1nW\";",
             "    pulling_resistance_unit : \"1kohm\";",
             "    capacitive_load_unit (1.0, \"pf\");",
             "    nom_process : 1.0;",
             f"    nom_temperature : {corner.temp:.1f};",
             f"    nom_voltage : {corner.vdd:.2f};",
             f"    operating_conditions (\"{corner.name}\") {{",
             "        process : 1.0;",
             f"        temperature : {corner.temp:.1f};",
             f"        voltage : {corner.vdd:.2f};",
             "        tree_type : \"balanced_tree\";",
             "    }",
             f"    default_operating_conditions : \"{corner.name}\";",
             "    input_threshold_pct_fall : 50.0;",
             "    input_threshold_pct_rise : 50.0;",
             "    output_threshold_pct_fall : 50.0;",
             "    output_threshold_pct_rise : 50.0;",
             "    slew_lower_threshold_pct_fall : 20.0;",
             "    slew_lower_threshold_pct_rise : 20.0;",
             "    slew_upper_threshold_pct_fall : 80.0;",
             "    slew_upper_threshold_pct_rise : 80.0;",
             "    slew_derate_from_library : 1.0;",
             "    default_max_transition : 1.5;",
             "    default_cell_leakage_power : 0.0;",
             "    default_fanout_load : 1.0;",
             "    default_inout_pin_cap : 0.0;",
             "    default_input_pin_cap : 0.0;",
             "    default_output_pin_cap : 0.0;",
             f"    voltage_map (\"VPWR\", {corner.vdd:.2f});",
             f"    voltage_map (\"VPB\", {corner.vdd:.2f});",
             "    voltage_map (\"VGND\", 0.0);",
             "    voltage_map (\"VNB\", 0.0);",
             "    lu_table_template (\"ibkeep_delay_7x7\") {",
             "        variable_1 : \"input_net_transition\";",
             "        variable_2 : \"total_output_net_capacitance\";",
             f"        index_1 (\"{numbers(SLEWS)}\");",
             f"        index_2 (\"{numbers(LOADS)}\");",
             "    }",
             "    lu_table_template (\"ibkeep_constraint_2x2\") {",
             "        variable_1 : \"related_pin_transition\";",
             "        variable_2 : \"constrained_pin_transition\";",
             f"        index_1 (\"{numbers(CONSTRAINT_SLEWS)}\");",
             f"        index_2 (\"{numbers(CONSTRAINT_SLEWS)}\");",
             "    }",
             "    power_lut_template (\"ibkeep_power_7x7\") {",
             "        variable_1 : \"input_transition_time\";",
             "        variable_2 : \"total_output_net_capacitance\";",
             f"        index_1 (\"{numbers(SLEWS)}\");",
             f"        index_2 (\"{numbers(LOADS)}\");",
             "    }",
             "    power_lut_template (\"ibkeep_power_7\") {",
             "        variable_1 : \"input_transition_time\";",
             f"        index_1 (\"{numbers(SLEWS)}\");",
             "    }"]
    for cell, result in zip(cells, results):
        lines += cell_group(cell, result)
    lines.append("}")
    return "\n".join(lines) + "\n"
