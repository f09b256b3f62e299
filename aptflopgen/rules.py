"""The rule table: every geometric value of the generator, read from the kit."""

import collections
import json
import math
import os
import re
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import gdstk

KIT = "ihp-sg13g2"

DRC_TABLE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
DRC_DECK = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc"
LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"
CELL_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
CELL_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


class RuleError(Exception):
    pass


@dataclass(frozen=True)
class Entry:
    value: int
    source: str


# Our name, the key in the kit's DRC table, and whether it is an area.
DRC_ENTRIES = {
    "grid": ("grid", False),
    "nwell_width": ("NW_a", False),
    "nwell_space_other_net": ("NW_b1", False),
    "nwell_enclose_pactiv": ("NW_c", False),
    "nwell_space_nactiv": ("NW_d", False),
    "nwell_space_ptap": ("NW_f", False),
    "nwell_enclose_ntap": ("NW_e", False),
    "activ_width": ("Act_a", False),
    "activ_space": ("Act_b", False),
    "activ_area": ("Act_d", True),
    "activ_past_gate": ("Act_c", False),
    "gate_length": ("Gat_a", False),
    "poly_width": ("Gat_a", False),
    "poly_space": ("Gat_b", False),
    "poly_endcap": ("Gat_c", False),
    "poly_space_activ": ("Gat_d", False),
    "poly_area": ("Gat_e", True),
    "psd_width": ("pSD_a", False),
    "psd_enclose_pactiv": ("pSD_c", False),
    "psd_space_nactiv": ("pSD_d", False),
    "psd_space_nactiv_nwell": ("pSD_d1", False),
    "psd_enclose_pgate": ("pSD_i", False),
    "psd_space_ngate": ("pSD_j", False),
    "cont_size": ("Cnt_a", False),
    "cont_space": ("Cnt_b", False),
    "activ_enclose_cont": ("Cnt_c", False),
    "poly_enclose_cont": ("Cnt_d", False),
    "polycont_space_activ": ("Cnt_e", False),
    "cont_space_poly": ("Cnt_f", False),
    "m1_width": ("M1_a", False),
    "m1_space": ("M1_b", False),
    "m1_enclose_cont": ("M1_c", False),
    "m1_endcap_cont": ("M1_c1", False),
    "m1_area": ("M1_d", True),
    "m1_space_wide": ("M1_e", False),
    "m1_wide_width": ("M1_e_w", False),
    "via1_size": ("V1_a", False),
    "via1_space": ("V1_b", False),
    "m1_enclose_via1": ("V1_c", False),
    "m1_endcap_via1": ("V1_c1", False),
    "m2_width": ("Mn_a", False),
    "m2_space": ("Mn_b", False),
    "m2_enclose_via1": ("Mn_c", False),
    "m2_area": ("Mn_d", True),
    "m2_wide_width": ("Mn_e_w", False),
}

# Rules that the DRC table lacks, read from the messages of the kit's full deck.
DECK_ENTRIES = {
    "m2_endcap_via1": "M2.c1",
}

# Our name and the kit's layer-property name.
LAYER_ENTRIES = {
    "activ": "Activ.drawing",
    "gatpoly": "GatPoly.drawing",
    "cont": "Cont.drawing",
    "psd": "pSD.drawing",
    "nwell": "NWell.drawing",
    "metal1": "Metal1.drawing",
    "metal1_pin": "Metal1.pin",
    "metal1_text": "Metal1.text",
    "via1": "Via1.drawing",
    "metal2": "Metal2.drawing",
    "metal2_pin": "Metal2.pin",
    "metal2_text": "Metal2.text",
    "boundary": "prBoundary.boundary",
    "thickgateox": "ThickGateOx.drawing",
    "digibnd": "DigiBnd.drawing",
}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    return Path(root)


def kit_file(relative, kit=KIT):
    if kit != KIT:
        raise RuleError(f"kit {kit!r} is not supported; aptflopgen draws for {KIT} only")
    path = pdk_root() / kit / relative
    if not path.is_file():
        raise RuleError(f"kit file missing: {path}")
    return path


def to_nm(value_um):
    return int(round(value_um * 1000))


def read_drc_table(path):
    try:
        table = json.loads(Path(path).read_text())["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RuleError(f"cannot read the DRC rule table {path}: {error}") from error
    entries = {}
    for name, (key, area) in DRC_ENTRIES.items():
        if key not in table:
            raise RuleError(f"DRC rule table {path} has no key {key} (needed for {name})")
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise RuleError(f"DRC rule table {path}: {key} is {value!r}, not a number")
        nm = int(round(value * 1e6)) if area else to_nm(value)
        unit = "um2" if area else "um"
        entries[name] = Entry(nm, f"{Path(path).name} {key} = {value} {unit}")
    return entries


def read_deck_rules(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RuleError(f"cannot read the DRC deck {path}: {error}") from error
    entries = {}
    for name, rule in DECK_ENTRIES.items():
        match = re.search(rf'output\("{re.escape(rule)}",\s*"[^"]*=\s*([0-9.]+)\s*"\)', text)
        if not match:
            raise RuleError(f"DRC deck {path} gives no value for {rule} (needed for {name})")
        value = float(match.group(1))
        entries[name] = Entry(to_nm(value), f"{Path(path).name} {rule} = {value} um")
    return entries


def read_layers(path):
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read the layer properties {path}: {error}") from error
    found = {}
    for properties in root.iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source") or ""
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source)
        if name and match:
            found[name.strip()] = (int(match.group(1)), int(match.group(2)))
    layers = {}
    for ours, theirs in LAYER_ENTRIES.items():
        if theirs not in found:
            raise RuleError(f"layer properties {path} have no layer {theirs}")
        layers[ours] = found[theirs]
    return layers


def read_site(path, site="CoreSite"):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RuleError(f"cannot read the cell LEF {path}: {error}") from error
    match = re.search(rf"SITE\s+{site}\b(.*?)END\s+{site}", text, re.S)
    if not match:
        raise RuleError(f"cell LEF {path} has no SITE {site}")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", match.group(1))
    if not size:
        raise RuleError(f"SITE {site} in {path} has no SIZE")
    return to_nm(float(size.group(1))), to_nm(float(size.group(2)))


def most_common(counter, what):
    if not counter:
        raise RuleError(f"no kit cell shows {what}")
    value, count = counter.most_common(1)[0]
    return value, count, sum(counter.values())


def widest_wells(overhangs):
    """Largest NWell overhang of each side edge and the cells that reach it, from (cell, left, right)."""
    widest = {}
    for side, index in (("left", 1), ("right", 2)):
        values = [(entry[index], entry[0]) for entry in overhangs]
        if not values:
            raise RuleError("no kit cell NWell to measure the side overhang on")
        value = max(found for found, _ in values)
        widest[side] = (value, tuple(sorted({name for found, name in values if found == value})))
    return widest


def measure_template(gds_path, layers, site_height):
    """Row template values and the widest side wells, taken from the kit's cell layouts."""
    try:
        library = gdstk.read_gds(str(gds_path))
    except Exception as error:
        raise RuleError(f"cannot read the kit's cell layouts {gds_path}: {error}") from error

    def nm_box(polygon):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        return to_nm(x0), to_nm(y0), to_nm(x1), to_nm(y1)

    counters = collections.defaultdict(collections.Counter)
    lowest_nwell = None
    side_overhangs = []
    margins = {}
    metal2_above_vss = None
    for cell in library.cells:
        by_layer = collections.defaultdict(list)
        for polygon in cell.polygons:
            by_layer[(polygon.layer, polygon.datatype)].append(polygon)
        boundary = by_layer.get(layers["boundary"])
        if not boundary or not cell.name.startswith("sg13g2_"):
            continue
        left, bottom, right, top = nm_box(boundary[0])
        if bottom != 0 or top != site_height:
            continue
        for polygon in by_layer.get(layers["nwell"], []):
            x0, y0, x1, y1 = nm_box(polygon)
            counters["nwell_overhang"][(left - x0, x1 - right, y1 - top)] += 1
            side_overhangs.append((cell.name, left - x0, x1 - right))
            side = [to_nm(y) for x, y in polygon.points if to_nm(x) == x0]
            counters["nwell_side_bottom"][min(side)] += 1
            if lowest_nwell is None or y0 < lowest_nwell[0]:
                lowest_nwell = (y0, cell.name)
        for polygon in by_layer.get(layers["psd"], []):
            x0, y0, x1, y1 = nm_box(polygon)
            if y1 > site_height // 2:
                counters["psd_upper"][(left - x0, y0, y1)] += 1
            else:
                counters["psd_tap"][(left - x0, y0, y1)] += 1
        for polygon in by_layer.get(layers["activ"], []):
            x0, y0, x1, y1 = nm_box(polygon)
            if x0 == left and x1 == right and y1 < site_height // 4:
                counters["ptap"][(y0, y1)] += 1
            if x0 == left and x1 == right and y0 > 3 * site_height // 4:
                counters["ntap"][(y0, y1)] += 1
        for polygon in by_layer.get(layers["metal1_pin"], []):
            x0, y0, x1, y1 = nm_box(polygon)
            if x0 == left and x1 == right:
                counters["rail"][(y0, y1) if y0 < 0 else (y0 - site_height, y1 - site_height)] += 1
        for polygon in by_layer.get(layers["cont"], []):
            x0, y0, x1, y1 = nm_box(polygon)
            if y1 < 0 + site_height // 8 and y0 < 0:
                counters["tap_cont"][(x0 % 480, y0, y1)] += 1

        # side margins of everything but the rails and tap strips
        bands = [gdstk.rectangle((left / 1000 - 1, -0.5), (right / 1000 + 1, 0.3)),
                 gdstk.rectangle((left / 1000 - 1, (site_height - 300) / 1000), (right / 1000 + 1, (site_height + 500) / 1000))]
        for polygon in by_layer.get(layers["metal2"], []):
            _, y0, _, _ = nm_box(polygon)
            if metal2_above_vss is None or y0 - bottom < metal2_above_vss[0]:
                metal2_above_vss = (y0 - bottom, cell.name)
        for layer in ("activ", "gatpoly", "cont", "metal1", "metal2"):
            shapes = by_layer.get(layers[layer], [])
            inner = gdstk.boolean(shapes, bands, "not") if shapes else []
            for polygon in inner:
                x0, y0, x1, y1 = nm_box(polygon)
                margin = min(x0 - left, right - x1)
                if layer not in margins or margin < margins[layer][0]:
                    margins[layer] = (margin, cell.name)

    if lowest_nwell is None:
        raise RuleError(f"no kit cell in {gds_path} has an NWell")
    template = {}

    def put(name, counter_name, index, what):
        value, count, total = most_common(counters[counter_name], what)
        picked = value[index] if index is not None else value
        template[name] = Entry(picked, f"{Path(gds_path).name}: {what}, in {count} of {total} shapes measured")
        return value

    put("nwell_overhang_side", "nwell_overhang", 0, "NWell overhang of the side edges")
    put("nwell_overhang_top", "nwell_overhang", 2, "NWell overhang of the top edge")
    put("nwell_bottom", "nwell_side_bottom", None, "NWell lower edge at the cell sides")
    put("psd_overhang_side", "psd_upper", 0, "pSD overhang of the side edges")
    put("psd_bottom", "psd_upper", 1, "pSD lower edge over the PMOS")
    put("psd_top", "psd_upper", 2, "pSD upper edge over the PMOS")
    put("psd_tap_bottom", "psd_tap", 1, "pSD lower edge of the substrate tap")
    put("psd_tap_top", "psd_tap", 2, "pSD upper edge of the substrate tap")
    put("ptap_bottom", "ptap", 0, "P+ tap strip lower edge")
    put("ptap_top", "ptap", 1, "P+ tap strip upper edge")
    put("ntap_bottom", "ntap", 0, "N+ tap strip lower edge")
    put("ntap_top", "ntap", 1, "N+ tap strip upper edge")
    put("rail_bottom", "rail", 0, "Metal1 rail lower edge about its cell edge")
    put("rail_top", "rail", 1, "Metal1 rail upper edge about its cell edge")
    put("tap_cont_offset", "tap_cont", 0, "tap contact offset in its site")
    put("tap_cont_bottom", "tap_cont", 1, "tap contact lower edge")
    widest = widest_wells(side_overhangs)
    for side, (value, names) in widest.items():
        template[f"nwell_overhang_{side}_worst"] = Entry(
            value, f"{Path(gds_path).name}: largest NWell overhang of the {side} edge ({', '.join(names)})")
    worst = max(value for value, _ in widest.values())
    names = sorted({name for value, side_names in widest.values() if value == worst for name in side_names})
    template["nwell_overhang_side_worst"] = Entry(
        worst, f"{Path(gds_path).name}: largest NWell overhang of a side edge of any kit cell ({', '.join(names)})")
    for layer in ("activ", "gatpoly", "cont", "metal1"):
        if layer not in margins:
            raise RuleError(f"no kit cell in {gds_path} shows {layer} inside the row")
        margin, name = margins[layer]
        template[f"kit_margin_{layer}"] = Entry(
            margin, f"{Path(gds_path).name}: least distance of {layer} from a side edge, away from rails and taps ({name})")
    margin, name = margins.get("metal2", (site_height, "no kit cell draws Metal2"))
    template["kit_margin_metal2"] = Entry(margin, f"{Path(gds_path).name}: least distance of metal2 from a side edge ({name})")
    found, name = metal2_above_vss or (site_height, "no kit cell draws Metal2")
    template["kit_metal2_above_vss"] = Entry(
        found, f"{Path(gds_path).name}: least height of Metal2 over the VSS edge in any kit cell ({name})")
    template["nwell_lowest"] = Entry(
        lowest_nwell[0], f"{Path(gds_path).name}: lowest NWell edge of any kit cell ({lowest_nwell[1]})")
    return template, widest


class Rules:
    """Values in integer nanometres (areas in square nanometres)."""

    def __init__(self, kit=KIT, drc_table=None, drc_deck=None, layer_properties=None, cell_lef=None,
                 cell_gds=None):
        self.kit = kit
        drc_table = drc_table or kit_file(DRC_TABLE, kit)
        drc_deck = drc_deck or kit_file(DRC_DECK, kit)
        layer_properties = layer_properties or kit_file(LAYER_PROPERTIES, kit)
        cell_lef = cell_lef or kit_file(CELL_LEF, kit)
        cell_gds = cell_gds or kit_file(CELL_GDS, kit)

        self.entries = read_drc_table(drc_table)
        self.entries.update(read_deck_rules(drc_deck))
        self.layers = read_layers(layer_properties)
        width, height = read_site(cell_lef)
        lef_name = Path(cell_lef).name
        self.entries["site_width"] = Entry(width, f"{lef_name} SITE CoreSite SIZE")
        self.entries["row_height"] = Entry(height, f"{lef_name} SITE CoreSite SIZE")
        template, self.widest_wells = measure_template(cell_gds, self.layers, height)
        self.entries.update(template)
        self.derive()

    def __getattr__(self, name):
        entries = self.__dict__.get("entries", {})
        if name in entries:
            return entries[name].value
        raise AttributeError(name)

    def put(self, name, value, formula):
        self.entries[name] = Entry(value, f"derived: {formula}")

    def snap_up(self, value):
        return math.ceil(value / self.grid) * self.grid

    def derive(self):
        # Contacted columns: a contact between gates at the least Cnt.f spacing
        column = self.snap_up(self.cont_size // 2 + self.cont_space_poly + self.gate_length // 2)
        self.put("column_pitch", column, "Cnt.a/2 + Cnt.f + Gat.a/2, on the grid")
        self.put("track_pitch", (self.m1_width + self.m1_space) // 2, "(M1.a + M1.b)/2")
        self.put("diffusion_end", self.cont_size // 2 + self.activ_enclose_cont, "Cnt.a/2 + Cnt.c")
        self.put("poly_pad", self.cont_size + 2 * self.poly_enclose_cont, "Cnt.a + 2 Cnt.d")
        self.put("m1_pad_long", self.cont_size + 2 * self.m1_endcap_cont, "Cnt.a + 2 M1.c1")
        self.put("via1_m1_long", self.via1_size + 2 * self.m1_endcap_via1, "V1.a + 2 V1.c1")
        self.put("via1_m1_short", self.via1_size + 2 * self.m1_enclose_via1, "V1.a + 2 V1.c")
        self.put("via1_m2_long", self.via1_size + 2 * self.m2_endcap_via1, "V1.a + 2 M2.c1")
        self.put("via1_m2_short", self.via1_size + 2 * self.m2_enclose_via1, "V1.a + 2 M2.c")

        # Device rows: NMOS from nmos_bottom up, PMOS from pmos_top down
        nmos_low = max(self.psd_tap_top + self.psd_space_ngate,
                       self.ptap_top + self.poly_space_activ + self.poly_endcap,
                       self.psd_tap_top + self.psd_space_nactiv)
        pmos_high = min(self.psd_top - self.psd_enclose_pgate,
                        self.psd_top - self.psd_enclose_pactiv,
                        self.ntap_bottom - self.poly_space_activ - self.poly_endcap)
        # contact rows of both devices fall on the track grid
        span = pmos_high - nmos_low - 2 * self.diffusion_end
        if span <= 0:
            raise RuleError("the row leaves no room for devices")
        slack = span % self.track_pitch
        shift = (slack // 2) // self.grid * self.grid
        self.put("nmos_bottom", nmos_low + shift, "max(pSD.j over the tap pSD, Gat.d + Gat.c over the tap), centred")
        self.put("pmos_top", pmos_high - (slack - shift), "min(pSD.i, pSD.c under the pSD top, Gat.d + Gat.c under the tap), centred")
        self.put("nmos_top_limit", min(self.psd_bottom - self.psd_space_ngate, self.nwell_bottom - self.nwell_space_nactiv),
                 "min(pSD lower edge - pSD.j, NWell lower edge - NW.d)")
        self.put("pmos_bottom_limit", max(self.psd_bottom + self.psd_enclose_pgate, self.nwell_bottom + self.nwell_enclose_pactiv),
                 "max(pSD lower edge + pSD.i, NWell lower edge + NW.c)")
        self.put("nmos_width_limit", self.nmos_top_limit - self.nmos_bottom, "NMOS top limit - NMOS bottom")
        self.put("pmos_width_limit", self.pmos_top - self.pmos_bottom_limit, "PMOS top - PMOS bottom limit")

        # Side margins: a kit neighbour at its least margin, or a copy of ours
        for layer, space in (("activ", self.activ_space), ("gatpoly", self.poly_space), ("cont", self.cont_space),
                             ("metal1", self.m1_space), ("metal2", self.m2_space)):
            kit = self.entries[f"kit_margin_{layer}"].value
            half = self.snap_up((space + 1) // 2)
            self.put(f"margin_{layer}", max(space - kit, half), f"max(space - kit margin, space/2) for {layer}")

        self.derive_island()

    def derive_island(self):
        """Limits of a retention cell's VDDR island and of the VDDR strip on its VSS edge."""
        # A retention island keeps NW.b1 from a neighbour's well, whose overhang reaches past the edge
        self.put("island_side_clearance", self.nwell_space_other_net + self.nwell_overhang_side_worst,
                 "NW.b1 + largest NWell side overhang of the kit cells")
        # Below: the flipped row under the VSS rail brings its lowest NWell as far under the edge as
        # it lies over its own, and the P+ tap strip under the rail runs on under the island.
        self.put("island_bottom_limit", max(self.nwell_space_other_net - self.nwell_lowest,
                                            self.ptap_top + self.nwell_space_ptap),
                 "max(NW.b1 - lowest kit NWell edge, P+ tap strip upper edge + NW.f)")
        # Above: over the island the VDD well keeps only a strip along the top edge, which holds the
        # N+ tap strip; the flipped row above brings its well down by the top overhang.
        self.put("vdd_strip_bottom", self.ntap_bottom - self.nwell_enclose_ntap,
                 "N+ tap strip lower edge - NW.e")
        self.put("island_top_limit", min(self.row_height - self.nwell_overhang_top, self.vdd_strip_bottom)
                 - self.nwell_space_other_net,
                 "min(row height - NWell top overhang, VDD well strip lower edge) - NW.b1")
        self.put("vdd_well_clearance", self.nwell_space_other_net,
                 "NW.b1: the VDD well below its top strip stays this far from the island on each side")
        # The strip is centred on the VSS edge. Mn.e holds for lines wider than Mn_e_w, and a kit cell
        # across the rail keeps Mn.b from it.
        half = min(self.m2_wide_width // 2, self.kit_metal2_above_vss - self.m2_space) // self.grid * self.grid
        self.put("vddr_strip_width", 2 * half,
                 "min(Mn.e's width Mn_e_w, 2 (least kit Metal2 over the VSS edge - Mn.b)), on the grid")
        self.put("metal2_band", half + self.m2_space,
                 "half the VDDR strip + Mn.b: every cell's other Metal2 stays this far over its VSS edge")
        # The strip lies on the VSS rail's Metal1, so its Via1 lands over the rail, clear of it
        self.put("vddr_landing_y", self.rail_top + self.m1_space_wide + self.via1_m1_short // 2,
                 "rail upper edge + M1.e + the short side of Via1's Metal1 pad / 2")

    def table(self):
        return {name: (entry.value, entry.source) for name, entry in sorted(self.entries.items())}


@lru_cache(maxsize=None)
def load(kit=KIT):
    return Rules(kit)
