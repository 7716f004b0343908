"""ngspice decks of the model bench, one per block and one for the whole channel."""

from pathlib import Path

from .spice import DONE_MARK

ROOT = Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "spice" / "channel.spice"

# fixture values, as in benches/fixture.inc
VPR_PIN = 0.85
VMID_SOURCE_OHM = 100
PAD_F = 5e-12

# codes for the DAC bench, both ends and both sides of mid-scale
DAC_CODES = (0, 16, 31, 32, 33, 47, 63)

# gmin ladder of the side bench, each one a deck of its own
SIDE_GMINS = (1e-12, 1e-14, 1e-16, 1e-18, 1e-20)

PRINT_SETTINGS = """set wr_singlescale
set wr_vecnames
set num_threads=1"""

WIRES = """cw_pre pre 0 20f
cw_fb fb 0 10f
cw_out out 0 30f
cw_vmid vmid 0 50f
cw_vbn vbn 0 50f
cw_vbp vbp 0 50f"""


def _head(title, header, netlist):
    return f"""{title}
.include {header}
.include {netlist}
"""


def _trim_sources(code, prefix="vtrim", node="trim"):
    lines = []
    for bit in reversed(range(6)):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines.append(f"{prefix}{bit} {node}{bit} 0 {level}")
    return "\n".join(lines)


def _alter_code(code, prefix="vtrim"):
    lines = []
    for bit in reversed(range(6)):
        level = "vdd_value" if code >> bit & 1 else "0"
        lines.append(f"alter {prefix}{bit} dc = $&{level}" if level != "0" else f"alter {prefix}{bit} dc = 0")
    return "\n".join(lines)


def preamp(header, netlist):
    """Preamp in recording, loaded by the gain stage, inputs through the sources and pads."""
    return _head("model preamp: closed loop, open loop, output impedance and noise", header, netlist) + f"""
vdd vdd 0 {{vdd}}
vvmid vmid_src 0 {{vmid}}
rvmid vmid_src vmid {VMID_SOURCE_OHM}
vvpr vpr 0 {VPR_PIN}
vrstb rstb 0 {{vdd}}
vdone done 0 {{vdd}}

vsigp sigp 0 dc 0 ac 1
vsign sign 0 dc 0
rsrcp sigp inp {{rsrc}}
rsrcn sign inn {{rsrc}}
cpadp inp 0 {PAD_F}
cpadn inn 0 {PAD_F}

xbias vdd 0 vbn vbp bias
xdut vdd 0 inp inn vmid vpr rstb done vbn vbp pre prefb preamp

* loop break and injectors, all idle in the closed-loop run
vinject pre prefb dc 0 ac 0
iinject 0 prefb dc 0 ac 0
izout 0 pre dc 0 ac 0

* next stage as the load, trim at mid code
xgain vdd 0 pre vmid fb vbn vbp out gain_stage
xdac vdd 0 vdd 0 0 0 0 0 vdd vbn vbp fb trim_dac
cload out 0 {{cload}}
{WIRES}

.control
{PRINT_SETTINGS}
option gmin=1e-12
op
let pre_dc_mv = 1000 * (v(pre) - v(vmid))
print pre_dc_mv

* closed loop
ac dec 20 1 1e6
wrdata preamp_closed.dat v(pre) v(xdut.xp) v(xdut.xn)

* open loop, voltage then current injection
alter vsigp acmag = 0
alter vinject acmag = 1
ac dec 20 1 1e6
wrdata preamp_voltage.dat v(pre) v(prefb) v(xdut.xp) v(xdut.xn)
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 20 1 1e6
wrdata preamp_current.dat i(vinject)

* closed-loop output impedance, the gain stage's source
alter iinject acmag = 0
alter izout acmag = 1
ac dec 20 1 1e6
wrdata preamp_zout.dat v(pre)

* input-referred noise at pre, sources included
alter izout acmag = 0
alter vsigp acmag = 1
noise v(pre) vsigp dec 20 1 100k
setplot previous
wrdata preamp_noise.dat inoise_spectrum
echo {DONE_MARK}
.endc
.end
"""


def gain_stage(header, netlist, source_ohm):
    """Gain stage from a source of the preamp's output resistance, DAC on fb, 2 pF on out."""
    return _head("model gain stage: closed loop, transresistance from fb and noise", header, netlist) + f"""
vdd vdd 0 {{vdd}}
vvmid vmid_src 0 {{vmid}}
rvmid vmid_src vmid {VMID_SOURCE_OHM}
vpresrc pre_src 0 dc {{vmid}} ac 1
rpre pre_src pre {source_ohm:.6g}

xbias vdd 0 vbn vbp bias
xgain vdd 0 pre vmid fb vbn vbp out gain_stage
xdac vdd 0 vdd 0 0 0 0 0 vdd vbn vbp fb trim_dac
cload out 0 {{cload}}
{WIRES}
ifb 0 fb dc 0 ac 0

.control
{PRINT_SETTINGS}
option gmin=1e-12
op
let gain_out_dc_mv = 1000 * (v(out) - v(vmid))
print gain_out_dc_mv

ac dec 20 1 1e7
wrdata gain_closed.dat v(out)

* transresistance from fb, current pushed into the node
alter vpresrc acmag = 0
alter ifb acmag = 1
ac dec 10 1 1e3
wrdata gain_fb.dat v(out)

alter ifb acmag = 0
alter vpresrc acmag = 1
noise v(out) vpresrc dec 20 1 100k
setplot previous
wrdata gain_noise.dat inoise_spectrum
echo {DONE_MARK}
.endc
.end
"""


def trim_dac(header, netlist):
    """DAC into fb held at vmid, one operating point per code."""
    steps = []
    for code in DAC_CODES:
        steps.append(f"""
* code {code}
{_alter_code(code)}
op
let dac_current_{code} = i(vfb)
print dac_current_{code}""")
    return _head("model trim DAC: current into fb at a few codes", header, netlist) + f"""
vdd vdd 0 {{vdd}}
vvmid vmid 0 {{vmid}}
vfb fb 0 {{vmid}}
{_trim_sources(32)}

xbias vdd 0 vbn vbp bias
xdac vdd 0 trim5 trim4 trim3 trim2 trim1 trim0 vdd vbn vbp fb trim_dac
cw_fb fb 0 10f
cw_vbn vbn 0 50f
cw_vbp vbp 0 50f

.control
set num_threads=1
option gmin=1e-12
let vdd_value = @vdd[dc]
{''.join(steps)}
echo {DONE_MARK}
.endc
.end
"""


def comparator(header, netlist, mode, offset_v=0.0):
    """Trip point from a slow stair (mode 0), or delays about that point (mode 1).

    The stair and its measures follow benches/comparator_offset.sp. In mode 1 cmp_en
    falls on the rising edge after the third enabled decision, which is a 1, as cal_sar
    lowers it after its last read.
    """
    if mode == 0:
        enable = "ven cmp_en 0 pwl(0 0 {4*tper} 0 {4*tper+5n} {vdd})"
        analysis = f"""tran 10n 2.46m 0 100n
let half = mean(v(vdd)) / 2
meas tran edge1 when v(clk)=$&half fall=1
meas tran edge2 when v(clk)=$&half fall=2
let period = edge2 - edge1

* Each trip point lies between the two decisions on either side of the change of
* cmp. Decision k is made at falling edge k and the first enabled one is edge 5.
let input = v(out) - v(vmid)
meas tran t_up when v(cmp)=$&half rise=1
let edge_up = floor((t_up - edge1) / period) + 1
let t_after = edge1 + (edge_up - 1) * period
let t_before = t_after - period
meas tran up_after find input at=$&t_after
meas tran up_before find input at=$&t_before
meas tran t_down when v(cmp)=$&half fall=1
let edge_down = floor((t_down - edge1) / period) + 1
let t_after = edge1 + (edge_down - 1) * period
let t_before = t_after - period
meas tran down_after find input at=$&t_after
meas tran down_before find input at=$&t_before
let first_up_edge = edge_up
print first_up_edge
let trip_up_mv = (up_after + up_before) / 2 * 1e3
let trip_down_mv = (down_after + down_before) / 2 * 1e3
print trip_up_mv trip_down_mv"""
    else:
        enable = ("ven cmp_en 0 pwl(0 0 {4*tper} 0 {4*tper+5n} {vdd} "
                  "{7*tper} {vdd} {7*tper+5n} 0)")
        analysis = """tran 1n 75u 0 20n
wrdata comparator_toggle.dat v(clk) v(cmp) v(cmp_en) v(out) v(src)"""
    return _head(f"model comparator: mode {mode}", header, netlist) + f"""
.param tper={{1/fclk}}
.param vspan=12m vstep=0.2m vod=1m
.param mode={mode} vos={offset_v:.6g}

* The gain stage drives out with about 50 kOhm from 0.4 to 6 MHz.
.param rdrive=50k

* Decisions hinge on tens of microvolts, so the default tolerances are too coarse.
.option reltol=1e-5 method=gear

vsup vdd 0 {{vdd}}
vref vmid 0 {{vmid}}
vclk clk 0 pulse(0 {{vdd}} 0 5n 5n {{tper/2-5n}} {{tper}})
{enable}

.param nsteps={{2*vspan/vstep}}
bstair stair 0 v = {{vstep}}*({{nsteps}} - abs({{nsteps}} - max(0, floor((time - {{4.25*tper}})/{{tper}})))) - {{vspan - vstep/2}}
vtoggle toggle 0 pulse({{vod}} {{-vod}} {{1.25*tper}} 100n 100n {{tper-100n}} {{2*tper}})
bsrc src 0 v = v(vmid) + ({{mode}} > 0.5 ? {{vos}} + v(toggle) : v(stair))

rdrive src out {{rdrive}}
cout out 0 {{cload}}
xbias vdd 0 vbn vbp bias
cw_vbn vbn 0 50f
cw_vbp vbp 0 50f
xcmp vdd 0 out vmid clk cmp_en vbn vbp cmp comparator
cfan cmp 0 5f

.control
{PRINT_SETTINGS}
{analysis}
echo {DONE_MARK}
.endc
.end
"""


def comparator_noise(header, netlist):
    """Noise at the input pair's gates while the comparator evaluates, inputs balanced.

    A clocked latch has no meaningful small-signal gain past its gates, so the deck
    stops there: the drive, the input filters and the pair's gate loading.
    """
    return _head("model comparator noise: evaluation phase, inputs balanced", header, netlist) + f"""
vsup vdd 0 {{vdd}}
vref vmid 0 {{vmid}}
vclk clk 0 0
ven cmp_en 0 {{vdd}}
vsrc src 0 dc {{vmid}} ac 1
rdrive src out 50k
cout out 0 {{cload}}
xbias vdd 0 vbn vbp bias
cw_vbn vbn 0 50f
cw_vbp vbp 0 50f
xcmp vdd 0 out vmid clk cmp_en vbn vbp cmp comparator

.control
{PRINT_SETTINGS}
op
ac dec 20 1k 10g
wrdata comparator_gates.dat v(xcmp.g1,xcmp.g2)
noise v(xcmp.g1,xcmp.g2) vsrc dec 20 1k 10g
setplot previous
wrdata comparator_noise.dat onoise_spectrum
echo {DONE_MARK}
.endc
.end
"""


def side(header, netlist, gmin):
    """DC conductance and capacitances at both islands of the preamp in recording.

    The islands, their references, pre and the inputs are all driven, so that gmin
    acts only across the devices themselves. The pseudo-resistors' wells sit on their
    side's reference, as in the circuit.
    """
    return _head(f"model side: island conductance at gmin {gmin:g}", header, netlist) + f"""
vdd vdd 0 {{vdd}}
vvmid vmid 0 dc {{vmid}} ac 0
vvpr vpr 0 {VPR_PIN}
vrstb rstb 0 {{vdd}}
vdone done 0 {{vdd}}
vinp inp 0 dc 0 ac 0
vinn inn 0 dc 0 ac 0
vpre pre 0 dc {{vmid}} ac 0
vxp xdut.xp 0 dc {{vmid}} ac 0
vxn xdut.xn 0 dc {{vmid}} ac 0

xbias vdd 0 vbn vbp bias
xdut vdd 0 inp inn vmid vpr rstb done vbn vbp pre pre preamp
cw_vbn vbn 0 50f
cw_vbp vbp 0 50f

.control
{PRINT_SETTINGS}
option gmin={gmin:g}
op
let island_n_leak = i(vxn)
let island_p_leak = i(vxp)
print island_n_leak island_p_leak

* feedback element, from pre into the feedback island
alter vpre acmag = 1
ac dec 1 1e-5 1e-2
wrdata side_feedback.dat i(vxn)

* electrode element, from vmid into the electrode island
alter vpre acmag = 0
alter vvmid acmag = 1
ac dec 1 1e-5 1e-2
wrdata side_electrode.dat i(vxp)

* input capacitor, from inn into the feedback island
alter vvmid acmag = 0
alter vinn acmag = 1
ac dec 1 1e-5 1e-2
wrdata side_input.dat i(vxn)

* whole islands, moving together as the signal moves them, then the feedback island
* alone as the loop moves it
alter vinn acmag = 0
alter vxn acmag = 1
alter vxp acmag = 1
ac dec 1 1e-5 1e-2
wrdata side_common.dat i(vxn) i(vxp)
alter vxp acmag = 0
ac dec 1 1e-5 1e-2
wrdata side_loop.dat i(vxn)
echo {DONE_MARK}
.endc
.end
"""


def channel(header, netlist):
    """Whole channel as benches/ac.sp and benches/noise.sp, plus the reset-mode trim points."""
    return _head("model channel: reset offsets, recording gain and noise", header, netlist) + f"""
.include {CHANNEL}

rvmid vmid_src vmid {VMID_SOURCE_OHM}
vvpr vpr 0 {VPR_PIN}
rsrcp sigp inp {{rsrc}}
rsrcn sign inn {{rsrc}}
cpadp inp 0 {PAD_F}
cpadn inn 0 {PAD_F}
xch vdd 0 inp inn vmid vpr out rstb done cmp_en trim5 trim4 trim3 trim2 trim1 trim0 clk cmp channel
cload out 0 {{cload}}

vrstb rstb 0 0
vdone done 0 0
vcmp_en cmp_en 0 0
vclk clk 0 0
{_trim_sources(32)}

vdd vdd 0 {{vdd}}
vvmid vmid_src 0 {{vmid}}
vsigp sigp 0 dc 0 ac 1
vsign sign 0 dc 0 ac 0

.control
{PRINT_SETTINGS}
option gmin=1e-12
let vdd_value = @vdd[dc]

* reset, codes 32 and 33
op
let reset_out_32_mv = 1000 * (v(out) - v(vmid))
print reset_out_32_mv
{_alter_code(33)}
op
let reset_out_33_mv = 1000 * (v(out) - v(vmid))
print reset_out_33_mv

* recording at mid code
{_alter_code(32)}
alter vrstb dc = $&vdd_value
alter vdone dc = $&vdd_value
op
let record_out_mv = 1000 * (v(out) - v(vmid))
print record_out_mv
ac dec 20 0.1 1e6
wrdata channel_ac.dat v(out)
noise v(out) vsigp dec 20 1 100k
setplot previous
wrdata channel_noise.dat inoise_spectrum

* total over the band, as benches/noise.sp takes it
noise v(out) vsigp dec 20 10 10k
let noise_total_uvrms = 1e6 * inoise_total
print noise_total_uvrms

* both inputs together at 50 Hz, for the common-mode gain
alter vsign acmag = 1
ac lin 21 40 60
meas ac common_50_db find vdb(out) at=50
alter vsign acmag = 0
echo {DONE_MARK}
.endc
.end
"""


# release: the channel in reset at code 32, rstb and done from sources, no noise
RELEASE_START_S = 20e-6
RELEASE_LENGTH_S = 50e-6
# the trimmed error's window after done, as benches/calibrate.sp takes it
RELEASE_WINDOW_DELAY_S = 80e-6
RELEASE_WINDOW_S = 10e-6


def switch_replica(preamp=ROOT / "spice" / "preamp.spice"):
    """The feedback switch's instance lines from the preamp's schematic, on the probe's nodes.

    The lines are copied rather than typed in, so the replica follows any change of the
    switch's size.
    """
    lines = []
    for line in Path(preamp).read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].upper().startswith("XSWN"):
            continue
        if words[1:5] != ["xn", "swg", "prefb", "prefb"]:
            raise ValueError(f"{preamp}: feedback switch {words[0]} is not on xn, swg and prefb")
        lines.append(" ".join([f"xprobe_{words[0][4:].lower()}", "probe_d", "probe_g", "probe_s", "probe_s",
                               *words[5:]]))
    if not lines:
        raise ValueError(f"{preamp} holds no feedback switch (XSWN...)")
    return "\n".join(lines)


def release(header, netlist):
    """Release of the reset switches as cal_sar times it, and out before and after.

    The trim DAC's half-LSB sink follows rstb, so out also drops by half a step at the
    release, which the bench adds back. The switch's resistance at done comes from an
    operating point of a replica at the gate and pre voltages that the transient reached:
    a replica inside the transient reads a few hundred picoamperes of solver residue,
    which is more than the switch conducts near done.
    """
    start = RELEASE_START_S
    done_at = start + RELEASE_LENGTH_S
    stop = done_at + RELEASE_WINDOW_DELAY_S + RELEASE_WINDOW_S
    return _head("model release: out before rstb and after done, noiseless", header, netlist) + f"""
.include {CHANNEL}

vdd vdd 0 {{vdd}}
vvmid vmid_src 0 {{vmid}}
rvmid vmid_src vmid {VMID_SOURCE_OHM}
vvpr vpr 0 {VPR_PIN}
vsigp sigp 0 dc 0
vsign sign 0 dc 0
rsrcp sigp inp {{rsrc}}
rsrcn sign inn {{rsrc}}
cpadp inp 0 {PAD_F}
cpadn inn 0 {PAD_F}
xch vdd 0 inp inn vmid vpr out rstb done cmp_en trim5 trim4 trim3 trim2 trim1 trim0 clk cmp channel
cload out 0 {{cload}}

vrstb rstb 0 pwl(0 0 {start:.6g} 0 {start + 5e-9:.6g} {{vdd}})
vdone done 0 pwl(0 0 {done_at:.6g} 0 {done_at + 5e-9:.6g} {{vdd}})
vcmp_en cmp_en 0 0
vclk clk 0 0
{_trim_sources(32)}

* feedback switch replica, both fingers, 1 mV across it, idle during the transient
vprobe_s probe_s 0 dc {{vmid}}
vprobe_d probe_s probe_d dc 1m
vprobe_g probe_g 0 dc {{vdd}}
{switch_replica()}

.control
{PRINT_SETTINGS}
option gmin=1e-15 vntol=1e-5
save v(out) v(vmid) v(xch.xpre.swg) v(xch.pre) i(vprobe_d)
tran 0.2u {stop:.6g} 0 0.2u
let error = 1000 * (v(out) - v(vmid))
meas tran before_mv avg error from={start - 5e-6:.6g} to={start:.6g}
meas tran after_mv avg error from={done_at + RELEASE_WINDOW_DELAY_S:.6g} to={stop:.6g}
meas tran release_gate_v find v(xch.xpre.swg) at={done_at - 20e-9:.6g}
meas tran release_pre_v find v(xch.pre) at={done_at - 20e-9:.6g}
let release_before_mv = before_mv
let release_after_mv = after_mv
print release_before_mv release_after_mv release_gate_v
set gate_text = "$&release_gate_v"
set pre_text = "$&release_pre_v"

* replica at the state of done
alter vprobe_g dc = $gate_text
alter vprobe_s dc = $pre_text
op
let release_switch_mohm = 1e-3 / abs(i(vprobe_d)) / 1e6
print release_switch_mohm
echo {DONE_MARK}
.endc
.end
"""


def project_bench(name, header, netlist):
    """A deck of benches/ with the corner's header and netlist, and its includes made absolute."""
    source = ROOT / "benches" / f"{name}.sp"
    lines = source.read_text().splitlines()
    body = []
    for line in lines[1:]:
        words = line.split(maxsplit=1)
        if len(words) == 2 and words[0].lower() == ".include" and not Path(words[1]).is_absolute():
            line = f".include {(source.parent / words[1]).resolve()}"
        body.append(line)
    text = _head(f"model {lines[0]}", header, netlist) + "\n".join(body) + "\n"
    marker = "\n.endc"
    if text.count(marker) != 1:
        raise ValueError(f"{source} needs exactly one .endc")
    return text.replace(marker, f"\necho {DONE_MARK}{marker}")
