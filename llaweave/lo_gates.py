# ---------------------------------------------------------------------------
# lo_gates.py  gates and nets of the LO slot-pulse driver
# ---------------------------------------------------------------------------
from dataclasses import dataclass

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


@dataclass(frozen=True)
class Gate:
    """One static CMOS gate of a channel."""
    name: str
    kind: str           # inv or nand2
    inputs: tuple       # one net, or two for nand2 (the first nearer VSS)
    output: str
    n_fingers: int
    p_fingers: int


def lo_net(p, k):
    return f"LO{k % p.phases}"


def pulse_net(m):
    return f"P{m}"


def channel_gates(p, m):
    """Gates of channel m in signal order: delay, inverter, NAND2, chain."""
    gates = []
    net = lo_net(p, m)
    n, q = p.inverter
    for k in range(p.delay_stages):
        output = f"D{m}_{k + 1}"
        gates.append(Gate(f"d{m}_{k + 1}", "inv", (net,), output, n, q))
        net = output
    gates.append(Gate(f"i{m}", "inv", (lo_net(p, m + 1),), f"NB{m}", n, q))
    n, q = p.nand
    gates.append(Gate(f"g{m}", "nand2", (net, f"NB{m}"), f"X{m}", n, q))
    net = f"X{m}"
    for k, (n, q) in enumerate(p.chain):
        last = k == len(p.chain) - 1
        output = pulse_net(m) if last else f"C{m}_{k + 1}"
        gates.append(Gate(f"b{m}_{k + 1}", "inv", (net,), output, n, q))
        net = output
    return tuple(gates)


def ports(p):
    """LO0.., P0.., VDD, VSS."""
    return (tuple(lo_net(p, k) for k in range(p.phases))
            + tuple(pulse_net(m) for m in range(p.phases)) + ("VDD", "VSS"))


def devices(p):
    """(name, model, drain, gate, source, bulk, w_nm, l_nm, fingers).

    An inverter is one nMOS and one pMOS. A NAND2 has two nMOS in series
    (input 0 at VSS, input 1 at the output) and two pMOS in parallel. Each
    device's fingers carry its gate's finger count.
    """
    found = []
    for m in range(p.phases):
        for gate in channel_gates(p, m):
            if gate.kind == "inv":
                (a,) = gate.inputs
                found.append((f"{gate.name}n", NMOS, gate.output, a, "VSS",
                              "VSS", p.nmos_w_nm, p.l_nm, gate.n_fingers))
                found.append((f"{gate.name}p", PMOS, gate.output, a, "VDD",
                              "VDD", p.pmos_w_nm, p.l_nm, gate.p_fingers))
            else:
                a, b = gate.inputs
                middle = f"{gate.name}_s"
                found.append((f"{gate.name}n0", NMOS, middle, a, "VSS",
                              "VSS", p.nmos_w_nm, p.l_nm, gate.n_fingers))
                found.append((f"{gate.name}n1", NMOS, gate.output, b, middle,
                              "VSS", p.nmos_w_nm, p.l_nm, gate.n_fingers))
                for k, net in enumerate((a, b)):
                    found.append((f"{gate.name}p{k}", PMOS, gate.output, net,
                                  "VDD", "VDD", p.pmos_w_nm, p.l_nm,
                                  gate.p_fingers))
    return tuple(found)
