# ------------------------------------------------------------------------------
# meksc.kits.fallback
# Plain SKY130 device subcircuit calls for Hdl21.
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


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def _mos(model):
    return h.ExternalModule(
        name      = model,
        domain    = "sky130",
        desc      = f"SKY130 {model}",
        port_list = [h.Port(name=name) for name in ("d", "g", "s", "b")],
        paramtype = MosParams,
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
