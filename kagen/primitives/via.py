import klayout.db as db

from kagen.kit import KagenError, snap_down, snap_up
from kagen.shapes import new_block

BASE = ("diff", "tap", "poly")


def levels(kit, bottom, top):
    """the conductors and cuts from bottom to top, bottom first"""
    names = ["diff", "tap", "poly"] + kit.metals
    bottom, top = kit.conductor(bottom), kit.conductor(top)
    for parameter, value in (("bottom", bottom), ("top", top)):
        if value not in names:
            raise KagenError(f"via_stack: {parameter} = {value!r} is not a conductor of kit {kit.name} "
                             f"(known: {', '.join(names)})")
    if top in BASE:
        raise KagenError(f"via_stack: top = {top!r} is not a metal")
    if names.index(top) < names.index(bottom):
        raise KagenError(f"via_stack: top = {top!r} lies below bottom = {bottom!r}")
    chain = [bottom]
    cuts = []
    while chain[-1] != top:
        cut = kit.cut_above(chain[-1])
        cuts.append(cut)
        chain.append(cut.top)
    return chain, cuts


def enclosure(kit, cut, below):
    """one enclosure that meets every all-round and one-direction rule on both sides"""
    keys = list(cut.below[below]) + list(cut.above)
    return max(kit.nm(key) for key in keys)


def cut_array(kit, cut, box, enclose, enclose_y=None):
    """the cut boxes that fit the box with the enclosure, centred on the grid"""
    enclose_y = enclose if enclose_y is None else enclose_y
    size = kit.nm(cut.size)
    space = kit.nm(cut.space)
    grid = round(kit.grid * 1000)
    nx = (box.width() - 2 * enclose + space) // (size + space)
    ny = (box.height() - 2 * enclose_y + space) // (size + space)
    space_x = space
    if cut.array and nx > cut.array[0] and ny > cut.array[0]:
        # a large array needs the wider space in one direction
        space_x = kit.nm(cut.array[1])
        nx = (box.width() - 2 * enclose + space_x) // (size + space_x)
    if nx < 1 or ny < 1:
        return []
    used_x = nx * size + (nx - 1) * space_x
    used_y = ny * size + (ny - 1) * space
    x0 = box.left + snap_down((box.width() - used_x) // 2, grid)
    y0 = box.bottom + snap_down((box.height() - used_y) // 2, grid)
    boxes = []
    for i in range(nx):
        for j in range(ny):
            x = x0 + i * (size + space_x)
            y = y0 + j * (size + space)
            boxes.append(db.Box(x, y, x + size, y + size))
    return boxes


def minimum_size(kit, bottom, top):
    """the smallest square side (nm) that holds one cut at every level and meets each metal's width and area"""
    chain, cuts = levels(kit, bottom, top)
    side = 0
    for below, cut in zip(chain, cuts):
        side = max(side, kit.nm(cut.size) + 2 * enclosure(kit, cut, below))
    for conductor in chain:
        if conductor in BASE:
            continue
        side = max(side, kit.nm(f"{conductor}.width"))
        area = kit.rules.get(f"{conductor}.area")
        while area and (side / 1000) ** 2 < area.value - 1e-9:
            side += round(kit.grid * 1000)
    grid = round(kit.grid * 1000)
    return -(-side // grid) * grid


def draw_stack(block, bottom, top, box):
    """draw a stack into block over box (nm), return the cut count at each level"""
    kit = block.kit
    chain, cuts = levels(kit, bottom, top)
    counts = {}
    for conductor in chain:
        if conductor in BASE and conductor != "poly":
            continue
        if conductor not in BASE:
            width = kit.nm(f"{conductor}.width")
            if min(box.width(), box.height()) < width:
                rule = kit.rule(f"{conductor}.width")
                raise KagenError(f"via_stack: width = {box.width() / 1000} um, height = {box.height() / 1000} um "
                                 f"is under the {conductor} width {rule.value} um (rule {rule.name})")
            area = kit.rules.get(f"{conductor}.area")
            if area and box.width() * box.height() / 1e6 < area.value - 1e-9:
                raise KagenError(f"via_stack: width = {box.width() / 1000} um, height = {box.height() / 1000} um "
                                 f"give an area of {box.width() * box.height() / 1e6:.4f} um2, under the "
                                 f"{conductor} area {area.value} um2 (rule {area.name})")
        block.box(conductor, box.left, box.bottom, box.right, box.top)
    for below, cut in zip(chain, cuts):
        enclose = enclosure(kit, cut, below)
        boxes = cut_array(kit, cut, box, enclose)
        if not boxes:
            rule = kit.rule(cut.size)
            raise KagenError(f"via_stack: width = {box.width() / 1000} um, height = {box.height() / 1000} um holds no {cut.layer} "
                             f"cut of {rule.value} um with {enclose / 1000} um enclosure (rule {rule.name})")
        for cut_box in boxes:
            block.box(cut.layer, cut_box.left, cut_box.bottom, cut_box.right, cut_box.top)
        counts[cut.layer] = len(boxes)
        if below == "poly" and "npc.licon_enclosure" in kit.rules:
            margin = kit.nm("npc.licon_enclosure")
            hull = db.Box()
            for cut_box in boxes:
                hull += cut_box
            hull = hull.enlarged(margin, margin)
            grow = max(0, kit.nm("npc.width") - min(hull.width(), hull.height()))
            half = snap_up(-(-grow // 2), round(kit.grid * 1000))
            hull = hull.enlarged(half, half)
            block.box("npc", hull.left, hull.bottom, hull.right, hull.top)
    return counts


def via_stack(kit, layout, bottom, top, width, height=None, name=None):
    """a stack from bottom to top filling width x height um; ports 'top' and, on a metal, 'bottom'"""
    height = width if height is None else height
    w = kit.on_grid("width", width)
    h = kit.on_grid("height", height)
    if w <= 0 or h <= 0:
        raise KagenError(f"via_stack: width = {width}, height = {height} must be positive")
    bottom, top = kit.conductor(bottom), kit.conductor(top)
    name = name or f"via_{bottom}_{top}_{w}x{h}"
    block = new_block(kit, layout, name)
    box = db.Box(0, 0, w, h)
    block.counts = draw_stack(block, bottom, top, box)
    block.stack = (bottom, top)
    block.port("top", top, box)
    if bottom in kit.labels:
        block.port("bottom", bottom, box)
    return block


def resistance(kit, block, diffusion=None):
    """series resistance of a drawn stack, each level's cuts in parallel, from the kit's ohms per cut"""
    bottom, top = block.stack
    chain, cuts = levels(kit, bottom, top)
    total = 0.0
    for below, cut in zip(chain, cuts):
        if below in ("diff", "tap"):
            implants = [key for key in cut.ohms if "diff" in key]
            if diffusion not in implants:
                raise KagenError(f"resistance: diffusion = {diffusion!r} must name the implant "
                                 f"({', '.join(implants)}) of a stack on {below}")
            ohms = cut.ohms[diffusion]
        else:
            ohms = cut.ohms[below]
        count = block.cell.shapes(block.layout.layer(*kit.layer(cut.layer))).size()
        if count == 0:
            raise KagenError(f"resistance: {block.name} has no {cut.layer} cut")
        total += ohms / count
    return total
