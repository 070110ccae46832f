"""Start-up from zero current, through RST and eight periods beyond, of two filters.

The first wakes while its supply ramps from zero, the second after a long
power-down with its supply up and both CMFB nodes leaked to VDDA. The tail
currents are summed over every device that Vbp_tail gates in each integrator,
found by its nets in the flattened integrator, so the bench reads the
extracted int1 as well as the schematic."""

import numpy as np

import frozen
from kutla import measure, post
from kutla.measure import MeasurementError

PD_FALL = 20e-6
T_END = 350e-6
RUNS = {"low": "xdut", "high": "xdutb"}
OUTPUT_NODES = {
    "xdut": {"out1p": "xdut.v1p", "out1n": "xdut.v1n", "out2p": "voutp", "out2n": "voutn", "vcm": "vcm"},
    "xdutb": {"out1p": "xdutb.v1p", "out1n": "xdutb.v1n", "out2p": "voutpb", "out2n": "voutnb", "vcm": "vcmb"},
}

SECOND_FILTER = """
* SECOND FILTER
VDDB vddb 0 {vdd}
VCMSB vcmb_source 0 {vdd/2}
RCMB vcmb_source vcmb 100
IBSB vddb ibiasb 100n
RIBB ibiasb 0 10G
CIBB ibiasb 0 0.5p
RSPB sigp vinpb 10k
RSNB sign vinnb 10k
CSPB vinpb 0 0.5p
CSNB vinnb 0 0.5p
* its own ADC sampler and reset, as in fixture.inc
STPB voutpb adcpb sample_in 0 adc_switch
STNB voutnb adcnb sample_in 0 adc_switch
CHPB adcpb 0 2p
CHNB adcnb 0 2p
SRPB adcpb vcmb adc_resetb_in 0 adc_switch
SRNB adcnb vcmb adc_resetb_in 0 adc_switch
AADCLATEB phi1e_logic clk_logic NULL NULL phi1e_lateb NULL adc_flop
AADCRSTB [phi1e_logic ~phi1e_lateb] adc_resetb_logic adc_and
AADCOUTB [adc_resetb_logic] [adc_resetb_in] phasegen_out
XDUTB vinpb vinnb voutpb voutnb vcmb ibiasb pd phi1_in phi1e_in phi2_in phi2e_in rst_in vddb vssa kutla_biquad
"""


def tail_current(run, instance, cell):
    """ngspice terms of the tail current of an integrator's OTA, positive into VSSA.

    The kit's PSP model gives ids the same sign whichever channel terminal the
    extraction names the drain, so the fingers add as they are."""
    terms = []
    for device in run.flat[cell].mos("sg13_lv_nmos", gate="vbn_tail"):
        if "vssa" not in (device.nets[0], device.nets[2]):
            raise frozen.BenchError(f"{cell}: {device.name} is gated by vbn_tail but does not touch vssa")
        terms.append(f"+ @n.{instance}.x{cell}.{'_'.join(device.path)}.nsg13_lv_nmos[ids]")
    if not terms:
        raise frozen.BenchError(f"{cell}: no device is gated by vbn_tail")
    return terms


def deck(run):
    lines = run.preamble("start-up from zero current, two filters", run.cell_lines())
    lines += [f".param pd_fall={PD_FALL}", *frozen.clock_lines(run), *frozen.fixture()]
    lines += ["VDDA vdda 0 pwl(0 0 5u {vdd})", "VSP sigp 0 {vdd/2}", "VSN sign 0 {vdd/2}"]
    lines += SECOND_FILTER.splitlines()
    lines += [".ic v(xdut.xint1.cmfb)=0 v(xdut.xint2.cmfb)=0",
              ".ic v(xdutb.xint1.cmfb)={vdd} v(xdutb.xint2.cmfb)={vdd}",
              frozen.TRANSIENT_OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames"]

    probes = {}
    saves = ["v(pd)"]
    for run_name, instance in RUNS.items():
        nodes = {"phi1": f"{instance}.p1", "phi2": f"{instance}.p2", "rst": f"{instance}.r",
                 "vicm": f"{instance}.vicm", "in1p": f"{instance}.xint1.inp", "in1n": f"{instance}.xint1.inn",
                 "in2p": f"{instance}.xint2.inp", "in2n": f"{instance}.xint2.inn", **OUTPUT_NODES[instance]}
        tails = {"tail1": tail_current(run, instance, "int1"), "tail2": tail_current(run, instance, "int2")}
        probes[run_name] = (nodes, tails)
        saves += [f"v({node})" for node in nodes.values()]
        saves += [term.split()[1] for terms in tails.values() for term in terms]
    lines.append("save " + " ".join(saves))
    lines += [f"tran 50n {T_END:.6e} 0 200n", "rusage all"]

    for run_name, (nodes, tails) in probes.items():
        lines.append("let pd = v(pd)")
        lines += [f"let {name} = v({node})" for name, node in nodes.items()]
        lines += [f"let {name} = 0 {' '.join(terms)}" for name, terms in tails.items()]
        lines.append(f"wrdata startup_{run_name}.dat " + " ".join(post.COLUMNS["startup"][1:]))
    lines += [".endc", ".end"]
    return lines


def rst_lead(run):
    """Time from the fall of RST to the next rise of PHI1, which shows that RST is released in a gap."""
    data = post.read_wrdata(run.dir / "startup_low.dat", ("time", "phi1", "rst"))
    released = post.rst_release(data, run.vdd, "startup")
    rises = measure.crossings(data["time"], data["phi1"], run.vdd / 2, rising=True)
    if not np.any(rises > released):
        raise MeasurementError("no rise of PHI1 after the fall of RST")
    return rises[rises > released][0] - released


def main():
    try:
        run = frozen.Run()
        run.ngspice("startup", "\n".join(deck(run)) + "\n")
        print(f"rst_lead_us = {rst_lead(run) * 1e6:.3f}")
        print(f"cpu_s = {run.cpu_seconds():.1f}")
    except (frozen.BenchError, MeasurementError) as error:
        frozen.fail(str(error))
    code = post.main(["startup"])
    if code:
        frozen.fail("start-up figures could not be measured")


if __name__ == "__main__":
    main()
