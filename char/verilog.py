"""Verilog model of a cell, with specify delays and checks from the typical Liberty tables."""

from sim.cell import CLOCK, OUTPUT

from .measure import MIDDLE


def ns(value):
    return f"{value:.3f}"


def model(cell, result, corner_name, command):
    """Functional model: Z is the PDN function while CLK is high and falls after the precharge delay."""
    tables = result["tables"]
    evaluate = tables["cell_rise"][MIDDLE][MIDDLE]
    precharge = tables["cell_fall"][MIDDLE][MIDDLE]
    function = " ".join(cell.function.split())
    ports = [*cell.inputs, CLOCK, OUTPUT]
    lines = [f"// {cell.name}, written by {command} from the {corner_name} Liberty",
             "`timescale 1ns / 1ps",
             "`default_nettype none",
             "",
             f"module {cell.name} ({', '.join(ports)});",
             *[f"    input {pin};" for pin in [*cell.inputs, CLOCK]],
             f"    output {OUTPUT};",
             "",
             "    // Z falls one precharge delay after CLK, so a falling-edge flip-flop still samples the evaluated value",
             f"    assign #(0, {ns(precharge)}) {OUTPUT} = {CLOCK} & ({function});",
             "",
             "    specify",
             f"        (posedge {CLOCK} => ({OUTPUT} +: 1'b1)) = ({ns(evaluate)}, {ns(evaluate)});",
             f"        (negedge {CLOCK} => ({OUTPUT} -: 1'b0)) = ({ns(precharge)}, {ns(precharge)});"]
    for pin in cell.inputs:
        rise = result["input_arcs"][pin]["cell_rise"][MIDDLE][MIDDLE]
        lines.append(f"        ({pin} +=> {OUTPUT}) = ({ns(rise)}, {ns(rise)});")
    for pin in cell.inputs:
        constraints = result["constraints"][pin]
        worst = {key: max(max(row) for row in constraints[key]) for key in constraints}
        lines += [f"        $setuphold(posedge {CLOCK}, negedge {pin}, {ns(worst['setup_fall'])}, "
                  f"{ns(worst['hold_rise'])});",
                  f"        $setup(posedge {pin}, posedge {CLOCK}, {ns(worst['setup_rise'])});",
                  f"        $hold(negedge {CLOCK}, posedge {pin}, {ns(worst['hold_fall'])});"]
    lines += ["    endspecify", "endmodule", "", "`default_nettype wire"]
    return "\n".join(lines) + "\n"
