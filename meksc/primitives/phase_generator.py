# ------------------------------------------------------------------------------
# meksc.primitives.phase_generator
# Non-overlapping two-phase generator with tapered drivers.
# ------------------------------------------------------------------------------

import hdl21 as h

from .cell import build_params, named_module, ported_module
from .delay_stage import delay_stage
from .logic import gate_module
from .params import PhaseGeneratorParams, gate


# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

PhaseGeneratorBuild = build_params(PhaseGeneratorParams)


@h.generator
def PhaseGenerator(build: PhaseGeneratorBuild) -> h.Module:
    params, kit = build.params, build.kit
    module = ported_module(params)
    supply = dict(VDD=module.VDD, VSS=module.VSS)

    lp       = params.logic_lp
    logic    = gate_module(gate(1, params.logic_wn, params.logic_wp, length_p=lp), kit)
    clocking = gate_module(gate(1, params.clock_wn, params.clock_wp, length_p=lp), kit)
    nand     = gate_module(gate(2, params.logic_wn, params.logic_wp, stack=params.nand_stack,
                                length_p=lp), kit)
    slow     = {edge: delay_stage(params.delay_stage(edge), kit) for edge in ("fall", "rise")}
    drivers  = [gate_module(gate(1, wn, wp, length_p=lp), kit)
                for wn, wp in zip(params.driver_wn, params.driver_wp)]

    def node(name):
        return module.add(h.Signal(), name=name)

    # Clock buffer
    clock_bar = node("clock_bar")
    clock     = node("clock")
    module.add(logic(A=module.CLK, Y=clock_bar, **supply), name="buffer0")
    module.add(clocking(A=clock_bar, Y=clock, **supply), name="buffer1")

    # Cross-coupled NANDs, each fed back through the other's delay chain. A
    # phase turns on when the other NAND's output has been high for the
    # chain's delay, so only the rising edge at the chain's end is slowed.
    def chain(source, prefix):
        for stage in range(params.delay_stages):
            target = node(f"{prefix}_node{stage}")
            cell = slow["fall" if stage % 2 == 0 else "rise"]
            module.add(cell(A=source, Y=target, **supply), name=f"{prefix}_stage{stage}")
            source = target
        return source

    first, second = node("first"), node("second")
    first_late  = chain(first, "delay1")
    second_late = chain(second, "delay2")
    # The late input sits next to the output. With the clock there instead,
    # the stack node floats when the clock falls and the late input then
    # pulls it to -0.4 V through the lower gate.
    module.add(nand(A=second_late, B=clock, Y=first, **supply), name="nand1")
    module.add(nand(A=first_late, B=clock_bar, Y=second, **supply), name="nand2")

    # Tapered drivers, three inversions to P and two to its complement
    def drive(source, true, complement, prefix):
        inverted = node(f"{prefix}_inverted")
        module.add(logic(A=source, Y=inverted, **supply), name=f"{prefix}_true0")
        stages = [inverted]
        for index, driver in enumerate(drivers):
            last = index == len(drivers) - 1
            target = true if last else node(f"{prefix}_true{index + 1}")
            module.add(driver(A=stages[-1], Y=target, **supply), name=f"{prefix}_true{index + 1}")
            stages.append(target)

        if complement is None:
            return
        source_bar = source
        for index, driver in enumerate(drivers):
            last = index == len(drivers) - 1
            target = complement if last else node(f"{prefix}_bar{index}")
            module.add(driver(A=source_bar, Y=target, **supply), name=f"{prefix}_bar{index}")
            source_bar = target

    # Where no PMOS gate takes a phase at VDD, the complements are not built
    complements = params.complements
    drive(first, module.P1, module.P1B if complements else None, "phase1")
    drive(second, module.P2, module.P2B if complements else None, "phase2")

    return module


def phase_generator(params: PhaseGeneratorParams, kit) -> h.Module:
    return named_module(PhaseGenerator, PhaseGeneratorBuild, params, kit)
