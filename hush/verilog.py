from hush import liberty, library

TIMESCALE = "`timescale 1ns / 1ps"
OPERATORS = {"!": "~", "0": "1'b0", "1": "1'b1"}


def expression(function: str) -> str:
    return " ".join(OPERATORS.get(token, token) for token in library.tokens(function)).replace("~ ", "~")


def entry(table: list, settings: dict) -> float:
    row = settings["slews_ns"].index(settings["verilog_slew_ns"])
    column = settings["loads_pf"].index(settings["verilog_load_pf"])
    return table[row][column]


def render(cell: str, result: dict, settings: dict, cdl_dir) -> str:
    ports = library.ports(cell, cdl_dir)
    described = library.cell(cell)
    inputs = library.inputs(cell, cdl_dir)
    supplies = [port for port in ports if port in library.SUPPLIES]
    signals = [f"  input {pin}" for pin in inputs] + [f"  output {pin}" for pin in described.outputs]

    lines = [
        f"// Written by {liberty.WRITER} from hush/library.py and",
        f"// lib/{liberty.file_name(settings['typical'])}. Do not edit.",
        TIMESCALE,
        "",
        f"module {cell} (",
    ]
    if supplies:
        lines.append("`ifdef USE_POWER_PINS")
        tail = "," if signals else ""
        lines += [f"  inout {port}{',' if index < len(supplies) - 1 else tail}" for index, port in enumerate(supplies)]
        lines.append("`endif")
    lines += [line + ("," if index < len(signals) - 1 else "") for index, line in enumerate(signals)]
    lines += [");"]

    if described.functions:
        lines.append("")
        lines += [f"  assign {output} = {expression(function)};" for output, function in described.functions.items()]

    # one path per arc, rise and fall of the output, rounded to the 1 ps precision of the timescale
    if result["arcs"]:
        lines += [
            "",
            f"  // typical table entries at input transition {liberty.number(settings['verilog_slew_ns'])} ns"
            f" and load {liberty.number(settings['verilog_load_pf'])} pF",
            "  specify",
        ]
        for arc in result["arcs"]:
            rise, fall = entry(arc["cell_rise"], settings), entry(arc["cell_fall"], settings)
            lines.append(f"    ({arc['input']} => {arc['output']}) = ({rise:.3f}, {fall:.3f});")
        lines.append("  endspecify")
    lines += ["", "endmodule"]
    return "\n".join(lines) + "\n"
