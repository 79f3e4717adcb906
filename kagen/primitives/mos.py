import math
import numbers

import klayout.db as db

from kagen.kit import KagenError, snap_up, to_nm
from kagen.primitives.ring import tap_ring, tap_width
from kagen.primitives.via import cut_array, draw_stack, levels, minimum_size
from kagen.shapes import new_block

GATES = ("top", "bottom", "both")


def check_size(kit, recipe, parameter, value):
    least = getattr(recipe, f"{parameter}_min")
    model_least, model_largest = getattr(recipe, f"{parameter}_model")
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise KagenError(f"mos: {parameter} = {value!r} is not a finite number")
    if to_nm(value) < to_nm(least.value) or value <= 0:
        raise KagenError(f"mos: {parameter} = {value} um is under the minimum {least.value} um "
                         f"of {recipe.name} (rule {least.name})")
    if to_nm(value) > to_nm(model_largest):
        raise KagenError(f"mos: {parameter} = {value} um is over the largest {model_largest} um of {recipe.name} "
                         f"(model {recipe.model} covers {parameter} from {model_least} to {model_largest} um)")
    return kit.on_grid(parameter, value)


def farthest(low, high, start, end):
    """the largest distance from a point of start..end to the nearer of low and high"""
    middle = (low + high) / 2
    point = min(max(middle, start), end)
    return int(min(point - low, high - point))


def mos(kit, layout, device, w, l, fingers=1, gate="top", name=None):
    """a MOS of fingers gates of w x l um each, sources and drains strapped on buses of the route metal,
    body tap ring around it; ports d (top bus), s (bottom bus), g (pads), b (ring)"""
    recipe = kit.device(device)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise KagenError(f"mos: fingers = {fingers!r} must be a whole number of at least 1 (rule: a MOS has a gate)")
    if gate not in GATES:
        raise KagenError(f"mos: gate = {gate!r} must be one of {', '.join(GATES)}")
    width = check_size(kit, recipe, "w", w)
    length = check_size(kit, recipe, "l", l)
    grid = round(kit.grid * 1000)
    thick = recipe.thick

    block = new_block(kit, layout, name or f"{recipe.name}_w{width}_l{length}_f{fingers}")
    contact = kit.cut_above("diff")
    local, route = contact.top, kit.route
    _, upper_cuts = levels(kit, local, route)
    size = kit.nm(contact.size)
    gate_space = kit.nm(f"{contact.layer}.gate_space")
    if thick:
        gate_space = max(gate_space, snap_up(-(-(kit.nm("diff.hv_width") - size) // 2), grid))
    end_enclosure = kit.nm(contact.below["diff"][1])
    sd_end = max(gate_space + size + end_enclosure, kit.nm("poly.sd_extension"))
    if thick:
        sd_end = max(sd_end, kit.nm("diff.hv_width"))
    pitch = length + 2 * gate_space + size
    diff_right = 2 * sd_end + fingers * length + (fingers - 1) * (2 * gate_space + size)
    block.box("diff", 0, 0, diff_right, width)

    # source and drain columns, contacted up to the route metal
    local_end = kit.nm(contact.above[1])
    local_area = kit.value(f"{local}.area")
    columns = []
    for j in range(fingers + 1):
        left = sd_end - gate_space - size + j * pitch
        column = db.Box(left, 0, left + size, width)
        cuts = cut_array(kit, contact, column, 0, end_enclosure)
        for box in cuts:
            block.box(contact.layer, box.left, box.bottom, box.right, box.top)
        low = cuts[0].bottom - local_end
        high = cuts[-1].top + local_end
        least = snap_up(int(local_area * 1e6 / size + 0.999), grid)
        if high - low < least:
            grow = snap_up(-(-(least - (high - low)) // 2), grid)
            low, high = low - grow, high + grow
        strip = db.Box(left, low, left + size, high)
        block.box(local, strip.left, strip.bottom, strip.right, strip.top)
        metal = strip
        for cut in upper_cuts:
            side, end = kit.nm(cut.above[0]), kit.nm(cut.above[1])
            boxes = cut_array(kit, cut, metal, 0, 0)
            for box in boxes:
                block.box(cut.layer, box.left, box.bottom, box.right, box.top)
            metal = db.Box(metal.left - side, boxes[0].bottom - end, metal.right + side, boxes[-1].top + end)
        columns.append((strip, metal))
    local_top = max(strip.top for strip, _ in columns)
    local_bottom = min(strip.bottom for strip, _ in columns)
    m1_top = max(m1.top for _, m1 in columns)
    m1_bottom = min(m1.bottom for _, m1 in columns)
    m1_right = max(m1.right for _, m1 in columns)

    # gate bars with a pad on the route metal at the right end; the bar is strapped on the local
    # conductor only where that lies below the route metal, which the drain and source columns cross
    strapped = local != route
    poly_cut = kit.cut_above("poly")
    pad = minimum_size(kit, "poly", route)
    bar_height = max(minimum_size(kit, "poly", local), pad)
    poly_enclosure = max(kit.nm(key) for key in poly_cut.below["poly"])
    contact_space = kit.nm(f"{poly_cut.layer}.poly_diff_space")
    if recipe.polarity == "p" and f"{poly_cut.layer}.poly_pdiff_space" in kit.rules:
        contact_space = max(contact_space, kit.nm(f"{poly_cut.layer}.poly_pdiff_space"))
    clear_diff = max(contact_space - poly_enclosure, kit.nm("poly.diff_space"))
    pad_left = snap_up(m1_right + kit.nm(f"{route}.space"), grid)
    gates_left = sd_end
    gates_right = sd_end + (fingers - 1) * pitch + length
    bars = {}
    if gate in ("top", "both"):
        bottom = width + clear_diff
        if strapped:
            bottom = max(bottom, local_top + kit.nm(f"{local}.space"))
        bottom = snap_up(bottom, grid)
        bars["top"] = db.Box(gates_left, bottom, pad_left + pad, bottom + bar_height)
    if gate in ("bottom", "both"):
        top = clear_diff
        if strapped:
            top = max(top, -local_bottom + kit.nm(f"{local}.space"))
        top = -snap_up(top, grid)
        bars["bottom"] = db.Box(gates_left, top - bar_height, pad_left + pad, top)
    pads = []
    for bar in bars.values():
        pad_box = db.Box(pad_left, bar.bottom, pad_left + pad, bar.top)
        if strapped:
            draw_stack(block, "poly", local, bar)
            draw_stack(block, local, route, pad_box)
        else:
            block.box("poly", bar.left, bar.bottom, bar.right, bar.top)
            draw_stack(block, "poly", route, pad_box)
        pads.append(pad_box)
    endcap = kit.nm("poly.endcap")
    finger_top = bars["top"].bottom if "top" in bars else width + endcap
    finger_bottom = bars["bottom"].top if "bottom" in bars else -endcap
    for i in range(fingers):
        left = sd_end + i * pitch
        block.box("poly", left, finger_bottom, left + length, finger_top)

    # drain bus above, source bus below
    bus = minimum_size(kit, route, kit.metals[kit.metals.index(route) + 1])
    space = kit.nm(f"{route}.space")
    above = max([m1_top] + [bar.top for key, bar in bars.items() if key == "top"])
    below = min([m1_bottom] + [bar.bottom for key, bar in bars.items() if key == "bottom"])
    drain_bottom = snap_up(above + space, grid)
    source_top = -snap_up(-(below - space), grid)
    drains = [m1 for j, (_, m1) in enumerate(columns) if j % 2]
    sources = [m1 for j, (_, m1) in enumerate(columns) if not j % 2]
    for m1 in drains:
        block.box(route, m1.left, m1.bottom, m1.right, drain_bottom + bus)
    for m1 in sources:
        block.box(route, m1.left, source_top - bus, m1.right, m1.top)
    drain_bus = db.Box(drains[0].left, drain_bottom, drains[-1].right, drain_bottom + bus)
    source_bus = db.Box(sources[0].left, source_top - bus, sources[-1].right, source_top)
    block.box(route, drain_bus.left, drain_bus.bottom, drain_bus.right, drain_bus.top)
    block.box(route, source_bus.left, source_bus.bottom, source_bus.right, source_bus.top)

    # implants, markers and body ring
    core = db.Box()
    for layer in ["diff", "poly", local, route] + (["npc"] if "npc" in kit.layers else []):
        core += block.cell.bbox_per_layer(layout.layer(*kit.layer(layer)))
    own, other = ("nimplant", "pimplant") if recipe.polarity == "n" else ("pimplant", "nimplant")
    own, other = kit.role(own), kit.role(other)
    own_grow = kit.nm("implant.diff_enclosure") if own else 0
    other_grow = kit.nm("implant.tap_enclosure") if other else 0
    other_space = kit.nm("implant.other_diff_space")
    clearance = max(kit.nm("tap.hv_diff_space" if thick else "tap.diff_space"), kit.nm("poly.tap_space"),
                    kit.nm(f"{local}.space"), kit.nm(f"{route}.space"), own_grow + other_grow,
                    own_grow + other_space if own else 0, other_grow + other_space if other else 0)
    clearance = snap_up(clearance, grid)
    ring_width = tap_width(kit)
    ring_outer = core.enlarged(clearance + ring_width, clearance + ring_width)
    # latch-up: every source and drain within reach of the body ring
    inside = ring_outer.enlarged(-ring_width, -ring_width)
    edges = [0] + [sd_end + i * pitch + offset for i in range(fingers) for offset in (0, length)] + [diff_right]
    reach = max(min(farthest(inside.left, inside.right, left, right), farthest(inside.bottom, inside.top, 0, width))
                for left, right in zip(edges[::2], edges[1::2]))
    limit = kit.rule("latchup.tap_distance")
    if reach > to_nm(limit.value):
        # leave no half-drawn cell behind
        layout.delete_cell(block.cell.cell_index())
        raise KagenError(f"mos: w = {w} um, l = {l} um and fingers = {fingers} put a source or drain "
                         f"{reach / 1000} um from the body ring, over {limit.value} um (rule {limit.name})")
    if own:
        block.box(own, -own_grow, -own_grow, diff_right + own_grow, width + own_grow)
    sides = tap_ring(block, ring_outer, ring_width, other)
    marker = ring_outer
    if recipe.polarity == "p":
        enclosure = kit.nm("nwell.hv_ntap_enclosure" if thick else "nwell.ntap_enclosure")
        well = ring_outer.enlarged(enclosure, enclosure)
        block.box("nwell", well.left, well.bottom, well.right, well.top)
        marker = well
    if thick:
        margin = kit.nm("thick.diff_enclosure")
        thick_box = ring_outer.enlarged(margin, margin) + marker
        block.box(kit.role("thick"), thick_box.left, thick_box.bottom, thick_box.right, thick_box.top)
    for layer, rule, over in recipe.markers:
        margin = kit.nm(rule)
        left, right = (0, diff_right) if over == "diff" else (gates_left, gates_right)
        block.box(layer, left - margin, -margin, right + margin, width + margin)

    block.port("d", route, drain_bus)
    block.port("s", route, source_bus)
    for pad_box in pads:
        block.port("g", route, pad_box)
    for side in sides:
        block.port("b", route, side)
    block.info = {"device": recipe, "w": width / 1000, "l": length / 1000, "fingers": fingers}
    return block
