import math
import numbers

import klayout.db as db

from kagen.kit import KagenError, snap_up, to_nm
from kagen.primitives.ring import tap_ring, tap_width
from kagen.primitives.via import cut_array, draw_stack, minimum_size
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
                         f"(model {recipe.model} simulates {parameter} from {model_least} to {model_largest} um)")
    return kit.on_grid(parameter, value)


def mos(kit, layout, device, w, l, fingers=1, gate="top", name=None):
    """a MOS of fingers gates of w x l um each, sources and drains strapped on met1 buses,
    body tap ring around it; ports d (top bus), s (bottom bus), g (met1 pads), b (ring)"""
    recipe = kit.device(device)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise KagenError(f"mos: fingers = {fingers!r} must be a whole number of at least 1")
    if gate not in GATES:
        raise KagenError(f"mos: gate = {gate!r} must be one of {', '.join(GATES)}")
    width = check_size(kit, recipe, "w", w)
    length = check_size(kit, recipe, "l", l)
    grid = round(kit.grid * 1000)
    thick = recipe.thick

    block = new_block(kit, layout, name or f"{device}_w{width}_l{length}_f{fingers}")
    contact = kit.nm("licon.size")
    gate_space = kit.nm("licon.gate_space")
    if thick:
        gate_space = max(gate_space, snap_up(-(-(kit.nm("diff.hv_width") - contact) // 2), grid))
    end_enclosure = kit.nm("licon.diff_enclosure_end")
    sd_end = max(gate_space + contact + end_enclosure, kit.nm("poly.sd_extension"))
    if thick:
        sd_end = max(sd_end, kit.nm("diff.hv_width"))
    pitch = length + 2 * gate_space + contact
    diff_right = 2 * sd_end + fingers * length + (fingers - 1) * (2 * gate_space + contact)
    block.box("diff", 0, 0, diff_right, width)

    # source and drain columns
    licon = next(c for c in kit.cuts if c.layer == "licon")
    mcon = next(c for c in kit.cuts if c.layer == "mcon")
    li_end = kit.nm("li.licon_enclosure_end")
    m1_side = kit.nm("met1.mcon_enclosure")
    m1_end = kit.nm("met1.mcon_enclosure_end")
    li_area = kit.value("li.area")
    columns = []
    for j in range(fingers + 1):
        left = sd_end - gate_space - contact + j * pitch
        column = db.Box(left, 0, left + contact, width)
        cuts = cut_array(kit, licon, column, 0, end_enclosure)
        for box in cuts:
            block.box("licon", box.left, box.bottom, box.right, box.top)
        low = cuts[0].bottom - li_end
        high = cuts[-1].top + li_end
        least = snap_up(int(li_area * 1e6 / contact + 0.999), grid)
        if high - low < least:
            grow = snap_up(-(-(least - (high - low)) // 2), grid)
            low, high = low - grow, high + grow
        strip = db.Box(left, low, left + contact, high)
        block.box("li", strip.left, strip.bottom, strip.right, strip.top)
        mcons = cut_array(kit, mcon, strip, 0, 0)
        for box in mcons:
            block.box("mcon", box.left, box.bottom, box.right, box.top)
        columns.append((strip, db.Box(left - m1_side, mcons[0].bottom - m1_end,
                                      left + contact + m1_side, mcons[-1].top + m1_end)))
    li_top = max(strip.top for strip, _ in columns)
    li_bottom = min(strip.bottom for strip, _ in columns)
    m1_top = max(m1.top for _, m1 in columns)
    m1_bottom = min(m1.bottom for _, m1 in columns)
    m1_right = max(m1.right for _, m1 in columns)

    # gate bars with a met1 pad at the right end
    bar_height = minimum_size(kit, "poly", "li")
    pad = minimum_size(kit, "poly", "met1")
    bar_height = max(bar_height, pad)
    poly_enclosure = max(kit.nm("licon.poly_enclosure"), kit.nm("licon.poly_enclosure_end"))
    contact_space = kit.nm("licon.poly_diff_space")
    if recipe.polarity == "p":
        contact_space = max(contact_space, kit.nm("licon.poly_pdiff_space"))
    clear_diff = max(contact_space - poly_enclosure, kit.nm("poly.diff_space"))
    pad_left = snap_up(m1_right + kit.nm("met1.space"), grid)
    gates_left = sd_end
    gates_right = sd_end + (fingers - 1) * pitch + length
    bars = {}
    if gate in ("top", "both"):
        bottom = snap_up(max(width + clear_diff, li_top + kit.nm("li.space")), grid)
        bars["top"] = db.Box(gates_left, bottom, pad_left + pad, bottom + bar_height)
    if gate in ("bottom", "both"):
        top = -snap_up(max(clear_diff, -li_bottom + kit.nm("li.space")), grid)
        bars["bottom"] = db.Box(gates_left, top - bar_height, pad_left + pad, top)
    pads = []
    for bar in bars.values():
        draw_stack(block, "poly", "li", bar)
        pad_box = db.Box(pad_left, bar.bottom, pad_left + pad, bar.top)
        draw_stack(block, "li", "met1", pad_box)
        pads.append(pad_box)
    endcap = kit.nm("poly.endcap")
    finger_top = bars["top"].bottom if "top" in bars else width + endcap
    finger_bottom = bars["bottom"].top if "bottom" in bars else -endcap
    for i in range(fingers):
        left = sd_end + i * pitch
        block.box("poly", left, finger_bottom, left + length, finger_top)

    # drain bus above, source bus below
    bus = minimum_size(kit, "met1", "met2")
    space = kit.nm("met1.space")
    above = max([m1_top] + [bar.top for key, bar in bars.items() if key == "top"])
    below = min([m1_bottom] + [bar.bottom for key, bar in bars.items() if key == "bottom"])
    drain_bottom = snap_up(above + space, grid)
    source_top = -snap_up(-(below - space), grid)
    drains = [m1 for j, (_, m1) in enumerate(columns) if j % 2]
    sources = [m1 for j, (_, m1) in enumerate(columns) if not j % 2]
    for m1 in drains:
        block.box("met1", m1.left, m1.bottom, m1.right, drain_bottom + bus)
    for m1 in sources:
        block.box("met1", m1.left, source_top - bus, m1.right, m1.top)
    drain_bus = db.Box(drains[0].left, drain_bottom, drains[-1].right, drain_bottom + bus)
    source_bus = db.Box(sources[0].left, source_top - bus, sources[-1].right, source_top)
    block.box("met1", drain_bus.left, drain_bus.bottom, drain_bus.right, drain_bus.top)
    block.box("met1", source_bus.left, source_bus.bottom, source_bus.right, source_bus.top)

    # implants, markers and body ring
    core = db.Box()
    for layer in ("diff", "poly", "li", "met1", "npc"):
        core += block.cell.bbox_per_layer(layout.layer(*kit.layer(layer)))
    clearance = max(kit.nm("tap.hv_diff_space" if thick else "tap.diff_space"), kit.nm("poly.tap_space"),
                    kit.nm("li.space"), kit.nm("met1.space"), 2 * kit.nm("implant.diff_enclosure"))
    ring_width = tap_width(kit)
    ring_outer = core.enlarged(clearance + ring_width, clearance + ring_width)
    own, other = ("nsdm", "psdm") if recipe.polarity == "n" else ("psdm", "nsdm")
    grow = kit.nm("implant.diff_enclosure")
    block.box(own, -grow, -grow, diff_right + grow, width + grow)
    sides = tap_ring(block, ring_outer, ring_width, other)
    marker = ring_outer
    if recipe.polarity == "p":
        enclosure = kit.nm("nwell.hv_ntap_enclosure" if thick else "nwell.ntap_enclosure")
        well = ring_outer.enlarged(enclosure, enclosure)
        block.box("nwell", well.left, well.bottom, well.right, well.top)
        marker = well
    if thick:
        hvi = kit.nm("hvi.diff_enclosure")
        hvi_box = ring_outer.enlarged(hvi, hvi) + marker
        block.box("hvi", hvi_box.left, hvi_box.bottom, hvi_box.right, hvi_box.top)
        if recipe.polarity == "n":
            tip = kit.nm("hvntm.ndiff_enclosure")
            block.box("hvntm", -tip, -tip, diff_right + tip, width + tip)
    if recipe.native:
        margin = kit.nm("lvtn.gate_enclosure")
        block.box("lvtn", gates_left - margin, -margin, gates_right + margin, width + margin)

    block.port("d", "met1", drain_bus)
    block.port("s", "met1", source_bus)
    for pad_box in pads:
        block.port("g", "met1", pad_box)
    for side in sides:
        block.port("b", "met1", side)
    block.info = {"device": recipe, "w": width / 1000, "l": length / 1000, "fingers": fingers}
    return block
