# ------------------------------------------------------------------------------
# meksc.kits.fallback
# Plain device subcircuit calls of both kits for Hdl21.
# ------------------------------------------------------------------------------

import hdl21 as h


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@h.paramclass
class MosParams:
    w  = h.Param(dtype=h.Scalar, desc="Width in um")
    l  = h.Param(dtype=h.Scalar, desc="Length in um")
    nf = h.Param(dtype=h.Scalar, desc="Fingers", default=1)


@h.paramclass
class MimParams:
    w = h.Param(dtype=h.Scalar, desc="Width in um")
    l = h.Param(dtype=h.Scalar, desc="Length in um")


# The SG13G2 models read metres
@h.paramclass
class MetreMosParams:
    w  = h.Param(dtype=h.Scalar, desc="Width in m")
    l  = h.Param(dtype=h.Scalar, desc="Length in m")
    ng = h.Param(dtype=h.Scalar, desc="Gates", default=1)


@h.paramclass
class MetreMimParams:
    w = h.Param(dtype=h.Scalar, desc="Width in m")
    l = h.Param(dtype=h.Scalar, desc="Length in m")


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def _mos(model, domain="sky130", paramtype=MosParams):
    return h.ExternalModule(
        name      = model,
        domain    = domain,
        desc      = f"{domain} {model}",
        port_list = [h.Port(name=name) for name in ("d", "g", "s", "b")],
        paramtype = paramtype,
    )


NFET_01V8 = _mos("sky130_fd_pr__nfet_01v8")
PFET_01V8 = _mos("sky130_fd_pr__pfet_01v8")

# Plates are named p and n as in the PDK package's MIM_M3, so that generators
# connect either path alike. They land on the model's c0 (capm top plate) and
# c1 (met3 bottom plate) by position.
CAP_MIM_M3_1 = h.ExternalModule(
    name      = "sky130_fd_pr__cap_mim_m3_1",
    domain    = "sky130",
    desc      = "SKY130 sky130_fd_pr__cap_mim_m3_1",
    port_list = [h.Port(name="p"), h.Port(name="n")],
    paramtype = MimParams,
)


# ------------------------------------------------------------------------------
# SG13G2
# ------------------------------------------------------------------------------

# cap_cmim takes PLUS (MIM, the top plate) and MINUS (Metal5) by position
SG13G2 = {
    "nmos_low":  _mos("sg13_lv_nmos", "sg13g2", MetreMosParams),
    "pmos_low":  _mos("sg13_lv_pmos", "sg13g2", MetreMosParams),
    "nmos_high": _mos("sg13_hv_nmos", "sg13g2", MetreMosParams),
    "pmos_high": _mos("sg13_hv_pmos", "sg13g2", MetreMosParams),
    "mim": h.ExternalModule(
        name      = "cap_cmim",
        domain    = "sg13g2",
        desc      = "sg13g2 cap_cmim",
        port_list = [h.Port(name="p"), h.Port(name="n")],
        paramtype = MetreMimParams,
    ),
}


# ihp-hdl21 7.0.0 has no tap device, so both device paths take these. The
# first terminal is the tap's diffusion, the second the substrate or well
# that it ties, as the kit's LVS deck extracts them from the PCells.
@h.paramclass
class TapParams:
    R = h.Param(dtype=h.Scalar, desc="Resistance in ohm")
    w = h.Param(dtype=h.Scalar, desc="Width in m")
    l = h.Param(dtype=h.Scalar, desc="Length in m")


SG13G2_TAPS = {
    kind: h.ExternalModule(
        name      = model,
        domain    = "sg13g2",
        desc      = f"sg13g2 {model}",
        port_list = [h.Port(name="tie"), h.Port(name="well")],
        paramtype = TapParams,
    )
    for kind, model in (("ptap", "ptap1"), ("ntap", "ntap1"))
}
