import sys
from pathlib import Path

SLEWS = (0.02, 0.05, 0.1, 0.2, 0.4)
LOADS = (0.001, 0.003, 0.01, 0.03, 0.1)

# each table is its middle entry times these factors, so the middle point is the stated delay
SLEW_FACTORS = (0.6, 0.8, 1.0, 1.2, 1.4)
LOAD_FACTORS = (0.5, 0.75, 1.0, 1.25, 1.5)

# middle cell_rise and cell_fall in ns of each arc: cell -> (input, output, when, sense, rise, fall)
# The XOR2 carries the cascade figures of finding 25 in place of an arc (531 ps at ss 125 C,
# 504 ps at ss -40 C), so that a choice by the XOR2 alone would pick 125 C, while the
# adder's A to S (535 against 499 ps) makes ss -40 C the slow corner.
ARCS = {
    "tt_1p20V_27C": {
        "attune_inv_x1": [("A", "Y", None, "negative_unate", 0.031, 0.027)],
        "attune_srpl_xor2_x1": [
            ("A", "Y", "!B", "positive_unate", 0.182, 0.171),
            ("A", "Y", "B", "negative_unate", 0.176, 0.179),
            ("B", "Y", None, "non_unate", 0.168, 0.163),
        ],
        "attune_srpl_fa_x1": [("A", "S", None, "non_unate", 0.352, 0.331), ("CI", "CO", "!A&B", "positive_unate", 0.198, 0.187)],
        "attune_srpl_in_x1": [("A", "Y", None, "positive_unate", 0.072, 0.069), ("A", "Y_N", None, "negative_unate", 0.074, 0.068)],
    },
    "ss_1p08V_125C": {
        "attune_inv_x1": [("A", "Y", None, "negative_unate", 0.058, 0.049)],
        "attune_srpl_xor2_x1": [
            ("A", "Y", "!B", "positive_unate", 0.531, 0.472),
            ("A", "Y", "B", "negative_unate", 0.509, 0.488),
            ("B", "Y", None, "non_unate", 0.497, 0.466),
        ],
        "attune_srpl_fa_x1": [("A", "S", None, "non_unate", 0.499, 0.461), ("CI", "CO", "!A&B", "positive_unate", 0.278, 0.262)],
        "attune_srpl_in_x1": [("A", "Y", None, "positive_unate", 0.121, 0.117), ("A", "Y_N", None, "negative_unate", 0.124, 0.115)],
    },
    "ss_1p08V_m40C": {
        "attune_inv_x1": [("A", "Y", None, "negative_unate", 0.061, 0.052)],
        "attune_srpl_xor2_x1": [
            ("A", "Y", "!B", "positive_unate", 0.504, 0.447),
            ("A", "Y", "B", "negative_unate", 0.486, 0.463),
            ("B", "Y", None, "non_unate", 0.474, 0.441),
        ],
        "attune_srpl_fa_x1": [("A", "S", None, "non_unate", 0.535, 0.494), ("CI", "CO", "!A&B", "positive_unate", 0.300, 0.283)],
        "attune_srpl_in_x1": [("A", "Y", None, "positive_unate", 0.129, 0.122), ("A", "Y_N", None, "negative_unate", 0.131, 0.121)],
    },
    "sf_1p08V_m40C": {
        "attune_inv_x1": [("A", "Y", None, "negative_unate", 0.049, 0.055)],
        "attune_srpl_xor2_x1": [
            ("A", "Y", "!B", "positive_unate", 0.462, 0.418),
            ("A", "Y", "B", "negative_unate", 0.451, 0.433),
            ("B", "Y", None, "non_unate", 0.440, 0.412),
        ],
        "attune_srpl_fa_x1": [("A", "S", None, "non_unate", 0.488, 0.452), ("CI", "CO", "!A&B", "positive_unate", 0.271, 0.255)],
        "attune_srpl_in_x1": [("A", "Y", None, "positive_unate", 0.113, 0.126), ("A", "Y_N", None, "negative_unate", 0.118, 0.124)],
    },
    "ff_1p32V_m40C": {
        "attune_inv_x1": [("A", "Y", None, "negative_unate", 0.019, 0.017)],
        "attune_srpl_xor2_x1": [
            ("A", "Y", "!B", "positive_unate", 0.121, 0.109),
            ("A", "Y", "B", "negative_unate", 0.116, 0.113),
            ("B", "Y", None, "non_unate", 0.110, 0.106),
        ],
        "attune_srpl_fa_x1": [("A", "S", None, "non_unate", 0.231, 0.214), ("CI", "CO", "!A&B", "positive_unate", 0.129, 0.121)],
        "attune_srpl_in_x1": [("A", "Y", None, "positive_unate", 0.047, 0.045), ("A", "Y_N", None, "negative_unate", 0.048, 0.044)],
    },
}

CONDITIONS = {
    "tt_1p20V_27C": (1.20, 27),
    "ss_1p08V_125C": (1.08, 125),
    "ss_1p08V_m40C": (1.08, -40),
    "sf_1p08V_m40C": (1.08, -40),
    "ff_1p32V_m40C": (1.32, -40),
}


def _numbers(values):
    return ", ".join(f"{value:g}" for value in values)


def table(name, middle, indent):
    rows = [_numbers(round(middle * slew * load, 6) for load in LOAD_FACTORS) for slew in SLEW_FACTORS]
    pad = " " * indent
    return [
        f"{pad}{name} (delay_template_5x5) {{",
        f'{pad}  index_1 ("{_numbers(SLEWS)}");',
        f'{pad}  index_2 ("{_numbers(LOADS)}");',
        f"{pad}  values ( \\",
        *(f'{pad}    "{row}"' + (", \\" if index < len(rows) - 1 else " \\") for index, row in enumerate(rows)),
        f"{pad}  );",
        f"{pad}}}",
    ]


def liberty_text(name, arcs, voltage=1.20, temperature=27):
    lines = [
        "/* made-up values for the corner and Verilog tests, not characterised; written by python tests/liberty_cases.py */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  capacitive_load_unit (1,pf);",
        f"  nom_voltage : {voltage:g};",
        f"  nom_temperature : {temperature:g};",
        f"  operating_conditions ({name}) {{",
        f"    temperature : {temperature:g};",
        f"    voltage : {voltage:g};",
        "  }",
        "  lu_table_template (delay_template_5x5) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{_numbers(SLEWS)}");',
        f'    index_2 ("{_numbers(LOADS)}");',
        "  }",
        "  cell (attune_tap) {",
        "    area : 1.6128;",
        "  }",
    ]
    for cell, cell_arcs in arcs.items():
        lines.append(f"  cell ({cell}) {{")
        for output in dict.fromkeys(arc[1] for arc in cell_arcs):
            lines += [f"    pin ({output}) {{", '      direction : "output";']
            for input_pin, pin, when, sense, rise, fall in cell_arcs:
                if pin != output:
                    continue
                lines += ["      timing () {", f'        related_pin : "{input_pin}";', f"        timing_sense : {sense};", "        timing_type : combinational;"]
                if when:
                    lines.append(f'        when : "{when}";')
                lines += table("cell_rise", rise, 8) + table("rise_transition", rise * 0.8, 8)
                lines += table("cell_fall", fall, 8) + table("fall_transition", fall * 0.8, 8)
                lines.append("      }")
            lines.append("    }")
        lines.append("  }")
    lines.append("}")
    return "\n".join(lines) + "\n"


def corner_text(corner):
    voltage, temperature = CONDITIONS[corner]
    return liberty_text(f"attune_{corner}", ARCS[corner], voltage, temperature)


def write_corners(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for corner in ARCS:
        (folder / f"attune_{corner}.lib").write_text(corner_text(corner))


def inverter_only_text():
    return liberty_text("attune_inverter_only", {"attune_inv_x1": ARCS["ss_1p08V_m40C"]["attune_inv_x1"]}, 1.08, -40)


if __name__ == "__main__":
    cases = Path(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent / "cases")
    write_corners(cases / "liberty")
    (cases / "liberty_inverter_only.lib").write_text(inverter_only_text())
