# Rows and rules of a stick diagram

import math
from dataclasses import dataclass, field



class LayoutError(Exception):
    pass


@dataclass
class Box:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    owner: str

    def moved(self, dx):
        return Box(self.layer, self.x0 + dx, self.y0, self.x1 + dx, self.y1, self.owner)


@dataclass
class Rows:
    y: list  # node y of every row, bottom to top
    n: list  # row indices over the N diffusion
    mid: list  # row indices for poly contacts
    p: list  # row indices over the P diffusion
    n_bottom: int
    n_top: int
    p_bottom: int
    p_top: int
    poly_bottom: int
    poly_top: int
    edge: int = 0  # least distance from a contact row to its diffusion edge
    widths: dict = field(default_factory=dict)  # stage index -> N and P device widths
    cut: int = 0  # least distance between the two contact rows of a cut poly column

    def n_top_of(self, stage):
        return self.n_bottom + self.widths[stage][0]

    def p_bottom_of(self, stage):
        return self.p_top - self.widths[stage][1]

    def n_rows_of(self, stage):
        """Rows over the N strip that hold a contact inside this stage's diffusion."""
        return [row for row in self.n if self.y[row] + self.edge <= self.n_top_of(stage)]

    def p_rows_of(self, stage):
        return [row for row in self.p if self.y[row] - self.edge >= self.p_bottom_of(stage)]


class Rules:
    """Rule values in nm used by the stick layout, all read from the kit."""

    def __init__(self, kit):
        rule = kit.rule
        self.grid = kit.grid
        self.poly_width = rule("Gat_a")
        self.poly_space = rule("Gat_b")
        self.poly_endcap = rule("Gat_c")
        self.poly_activ = rule("Gat_d")
        self.activ_space = rule("Act_b")
        self.cont = rule("Cnt_a")
        self.cont_space = rule("Cnt_b")
        self.cont_activ = rule("Cnt_c")
        self.cont_poly_enclosure = rule("Cnt_d")
        self.cont_poly_activ = rule("Cnt_e")
        self.cont_gate = rule("Cnt_f")
        self.metal1_width = rule("M1_a")
        self.metal1_space = rule("M1_b")
        self.metal1_endcap = rule("M1_c1")
        self.metal1_area = kit.rule_area("M1_d")
        self.via1 = rule("V1_a")
        self.via1_space = rule("V1_b")
        self.via1_metal1 = rule("V1_c")
        self.via1_metal1_endcap = rule("V1_c1")
        self.metal2_width = rule("Mn_a")
        self.metal2_space = rule("Mn_b")
        self.metal2_via1 = rule("Mn_c")
        self.metal2_area = kit.rule_area("Mn_d")
        self.metal2_endcap = kit.deck_rule("M2.c1")
        self.nwell_nactiv = rule("NW_d")
        self.nwell_pactiv = rule("NW_c")
        self.psd_pactiv = rule("pSD_c")
        self.psd_nactiv = rule("pSD_d")
        self.psd_pgate = rule("pSD_i")
        self.psd_ngate = rule("pSD_j")

    def up(self, value):
        """Round up to the manufacturing grid."""
        return int(math.ceil(value / self.grid - 1e-9)) * self.grid

    @property
    def landing(self):
        """Narrow side of a Via1 landing on Metal1."""
        return self.via1 + 2 * self.via1_metal1

    @property
    def contact_half(self):
        """Half extent of Metal1 over a contact on a side that carries the endcap."""
        return self.cont // 2 + self.metal1_endcap

    @property
    def pad_half(self):
        return self.cont // 2 + self.cont_poly_enclosure

    @property
    def via_paint(self):
        """Via1 as painted in Magic, which places the cut inside with the Metal2 enclosure as border."""
        return self.via1 + 2 * self.metal2_via1

    @property
    def via_metal1_endcap_half(self):
        return self.via1 // 2 + self.via1_metal1_endcap

    @property
    def via_metal2_endcap_half(self):
        return self.via1 // 2 + self.metal2_endcap


def metal2_rows(rules, rows):
    """Rows that can all carry Metal2 at once, taken from the bottom at the Metal2 pitch."""
    pitch = rules.metal2_width + rules.metal2_space
    chosen = []
    for index, y in enumerate(rows.y):
        if not chosen or y - rows.y[chosen[-1]] >= pitch:
            chosen.append(index)
    return chosen


def make_rows(rules, template, n_width, p_width):
    """Metal1 rows over the N strip, the poly contact channel and the P strip."""
    half_cont = rules.cont // 2
    n_bottom = max(template.psd_tie_half + rules.psd_ngate, template.tie_half + rules.activ_space,
                   template.psd_tie_half + rules.psd_nactiv)
    n_top = n_bottom + n_width
    n_limit = min(template.nwell_bottom - rules.nwell_nactiv, template.psd_bottom - rules.psd_ngate)
    if n_top > n_limit:
        raise LayoutError(f"N devices of {n_width} nm do not fit below {n_limit} nm")
    p_top = min(template.psd_top - rules.psd_pgate, template.height - template.tie_half - rules.activ_space)
    p_bottom = p_top - p_width
    p_limit = max(template.nwell_bottom + rules.nwell_pactiv, template.psd_bottom + rules.psd_pgate)
    if p_bottom < p_limit:
        raise LayoutError(f"P devices of {p_width} nm do not fit above {p_limit} nm")
    # Rows clear two landings, or an endcap beside a plain wire
    pitch = max(rules.landing, rules.contact_half + rules.metal1_width // 2) + rules.metal1_space
    edge = rules.cont_activ + half_cont

    def fill(low, high, from_top=False):
        if high < low:
            return []
        count = (high - low) // pitch + 1
        if from_top:
            return [high - index * pitch for index in range(count)][::-1]
        return [low + index * pitch for index in range(count)]

    n_rows = fill(n_bottom + edge, n_top - edge)
    clear = max(rules.cont_poly_activ + half_cont, rules.poly_activ + rules.pad_half)
    mid_low = max(n_top + clear, n_rows[-1] + pitch if n_rows else 0)
    mid_high = p_bottom - clear
    mid_rows = fill(mid_low, mid_high)
    p_high = p_top - edge
    p_low = max(p_bottom + edge, mid_rows[-1] + pitch if mid_rows else 0)
    p_rows = fill(p_low, p_high, from_top=True)
    if not n_rows or not mid_rows or not p_rows:
        raise LayoutError("the row holds no Metal1 row in a diffusion or in the poly contact channel")

    ys = with_wire_rows(n_rows + mid_rows + p_rows, pitch)
    index = {y: position for position, y in enumerate(ys)}
    return Rows(
        y=ys,
        n=[index[y] for y in n_rows],
        mid=[index[y] for y in mid_rows],
        p=[index[y] for y in p_rows],
        n_bottom=n_bottom,
        n_top=n_top,
        p_bottom=p_bottom,
        p_top=p_top,
        poly_bottom=n_bottom - rules.poly_endcap,
        poly_top=p_top + rules.poly_endcap,
        edge=edge,
        cut=2 * rules.pad_half + rules.poly_space,
    )


def with_wire_rows(ys, pitch):
    """The rows with a wire row added wherever a gap holds a whole pitch on each side; such a row runs over
    the gates and carries no contact."""
    found = []
    for y in ys:
        while found and y - found[-1] >= 2 * pitch:
            found.append(found[-1] + pitch)
        found.append(y)
    return found


def strips(column, rows):
    """(net, contact rows, contact layer) of each strip of a region column that needs a contact."""
    return [(net, found, layer) for net, contact, found, layer in (
        (column.n_net, column.n_contact, rows.n_rows_of(column.stage), "ndc"),
        (column.p_net, column.p_contact, rows.p_rows_of(column.stage), "pdc")) if contact]


def cut_rows(rows, least):
    """Poly contact rows of the N and P halves of a cut column: the lowest and highest of the channel."""
    low, high = rows.mid[0], rows.mid[-1]
    if rows.y[high] - rows.y[low] < least:
        raise LayoutError(f"the poly contact channel ({rows.y[high] - rows.y[low]} nm between its outer rows) "
                          f"is too narrow for a cut poly column, which needs {least} nm")
    return low, high
