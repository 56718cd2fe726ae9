import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

IP_PORTS = (["VDD", "VSS", "ref_clk", "rst_n"] + [f"reg_addr{bit}" for bit in (3, 2, 1, 0)]
            + [f"reg_wdata{bit}" for bit in range(7, -1, -1)] + ["reg_write"]
            + [f"reg_rdata{bit}" for bit in range(7, -1, -1)] + ["clk_out_p", "clk_out_n", "lock", "cal_fail"])


def spice_lines(path):
    return re.sub(r"\n\+", " ", path.read_text()).splitlines()


def subckt_ports(path, name):
    for line in spice_lines(path):
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise AssertionError(f"no .subckt {name} in {path}")


def instance_nodes(path, instance, cell):
    found = [line.split() for line in spice_lines(path) if line.split()[:1] == [instance]]
    assert len(found) == 1, f"{instance} appears {len(found)} times"
    assert found[0][-1] == cell
    return found[0][1:-1]


def logic_ports():
    """(direction, msb, lsb, name) of the logic's ports in declaration order."""
    text = (ROOT / "rtl" / "orange_sweep_logic.sv").read_text()
    header = text[text.index(") (") + 3:text.index(");")]
    return re.findall(r"(input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", header)


def logic_pins():
    """The logic's ports in declaration order, buses split most significant first."""
    pins = []
    for _, msb, lsb, name in logic_ports():
        pins += [name] if not msb else [f"{name}{bit}" for bit in range(int(msb), int(lsb) - 1, -1)]
    return pins


def routed_netlist():
    """A netlist of the logic's ports in the header order of the flow's final netlist, the scalar
    ports by name and then the buses by name, with every output bit tied low."""
    ports = logic_ports()
    order = sorted(name for _, msb, _, name in ports if not msb) + sorted(name for _, msb, _, name in ports if msb)
    lines = [f"module orange_sweep_logic ({', '.join(order)});"]
    for direction, msb, lsb, name in ports:
        lines.append(f" {direction} {f'[{msb}:{lsb}] ' if msb else ''}{name};")
    ties = 0
    for direction, msb, lsb, name in ports:
        if direction != "output":
            continue
        for bit in ([name] if not msb else [f"{name}[{index}]" for index in range(int(msb), int(lsb) - 1, -1)]):
            lines.append(f" sky130_fd_sc_hd__conb_1 tie_{ties} (.LO({bit}));")
            ties += 1
    return "\n".join(lines + ["endmodule", ""])


def test_top_has_the_ip_ports():
    assert subckt_ports(ROOT / "spice" / "orange_sweep.spice", "orange_sweep") == IP_PORTS


def test_logic_is_joined_pin_for_pin():
    pins = logic_pins()
    assert len(pins) == 65
    nodes = instance_nodes(ROOT / "spice" / "orange_sweep.spice", "xlogic", "orange_sweep_logic")
    expected = ["ref_match" if pin == "ref_clk" else pin for pin in pins] + ["VDD", "VSS"]
    assert nodes == expected


def test_generated_logic_subcircuit_meets_xlogic_pin_for_pin(tmp_path):
    netlist = tmp_path / "6_final.v"
    netlist.write_text(routed_netlist())
    generated = tmp_path / "orange_sweep_logic.spice"

    # -o keeps make from running the flow for the stand-in netlist
    subprocess.run(["make", "-s", "-C", str(ROOT), "-o", str(netlist), f"FLOW_NETLIST={netlist}",
                    f"IP_TOP_LOGIC={generated}", str(generated)], check=True)

    pins = subckt_ports(generated, "orange_sweep_logic")
    nodes = instance_nodes(ROOT / "spice" / "orange_sweep.spice", "xlogic", "orange_sweep_logic")
    assert len(pins) == len(nodes) == 67
    assert ["ref_match" if pin == "ref_clk" else pin for pin in pins] == nodes


def test_analog_pins_meet_the_logic_bits_of_the_same_name():
    analog = subckt_ports(ROOT / "spice" / "orange_sweep_analog.spice", "orange_sweep_analog")
    nodes = instance_nodes(ROOT / "spice" / "orange_sweep.spice", "xanalog", "orange_sweep_analog")
    assert len(nodes) == len(analog)
    joined = dict(zip(analog, nodes))

    # the PI words' bits, {sign_i, sign_q, weight[7:0]}, keep their order
    for bit in range(10):
        assert joined[f"wa{bit}"] == f"word_a{bit}"
        assert joined[f"wb{bit}"] == f"word_b{bit}"
    assert joined["ref"] == "ref_clk"
    logic = dict(zip(logic_pins(), instance_nodes(ROOT / "spice" / "orange_sweep.spice", "xlogic",
                                                  "orange_sweep_logic")))
    assert joined["ref_match"] == logic["ref_clk"]
    names = ["fb", "vlow", "vhigh", "en_bias", "en", "rst_div", "rst_pfd", "hold", "preset_en", "sel"]
    names += [f"band{bit}" for bit in range(5)] + [f"preset{bit}" for bit in range(3)] + ["icp_trim1", "icp_trim0"]
    for name in names:
        assert joined[name] == logic[name], name
    for name in ("clk_out_p", "clk_out_n", "VDD", "VSS"):
        assert joined[name] == name


def test_every_logic_output_and_ip_port_is_used():
    top = ROOT / "spice" / "orange_sweep.spice"
    analog = set(instance_nodes(top, "xanalog", "orange_sweep_analog"))
    logic = instance_nodes(top, "xlogic", "orange_sweep_logic")
    for node in logic:
        assert node in analog or node in IP_PORTS, f"{node} of the logic goes nowhere"
    for port in IP_PORTS:
        assert port in analog or port in logic, f"{port} reaches neither part"
