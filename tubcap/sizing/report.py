"""Budget tables of the hand sizing"""

import math
from dataclasses import dataclass, field

from . import design as front_design
from .budgets import hysteresis
from .design import FEMTO, NAMED, TYPICAL, conditions, name_of, worst


@dataclass
class Table:
    title: str
    header: list
    rows: list = field(default_factory=list)
    note: str = ""

    def text(self):
        cells = [self.header] + [[str(cell) for cell in row] for row in self.rows]
        widths = [max(len(row[index]) for row in cells) for index in range(len(self.header))]
        lines = [self.title, "-" * len(self.title)]
        for number, row in enumerate(cells):
            lines.append("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
            if number == 0:
                lines.append("  ".join("-" * width for width in widths))
        if self.note:
            lines.append(self.note)
        return "\n".join(lines)

    def rst(self):
        lines = [self.title, "~" * len(self.title), "", ".. list-table::", "   :header-rows: 1", ""]
        for row in [self.header] + self.rows:
            lines.append(f"   * - {row[0]}")
            lines.extend(f"     - {cell}" for cell in row[1:])
        if self.note:
            lines += ["", self.note]
        return "\n".join(lines)


@dataclass(frozen=True)
class Row:
    name: str
    about: str
    figure: object
    largest: bool
    unit: str
    scale: float
    aim: bool = False


def rows(front):
    """Each budget's figure, the sense of its worst, and its limit."""
    limits, levers = front.limits, front.levers
    return [
        (Row("supply_current", "average supply current", lambda r: r["current"]["total"], True, "uA", 1e6, True),
         "max", limits["supply_current"]),
        (Row("cap_noise", "capacitance noise, OTA and clamps", lambda r: r["noise"]["total"], True, "fF", 1e15, True),
         "max", limits["cap_noise"]),
        (Row("settling", "settling from the clamp edge", lambda r: r["settle"], True, "ns", 1e9, True),
         "max", limits["settling"]),
        (Row("hold_edge_error", "error left at the hold edge", lambda r: r["hold_error"], True, "%", 100),
         "max", 1e-3),
        (Row("psrr", "PSRR at 1 MHz in the reading", lambda r: r["psrr"]["reading_db"], False, "dB", 1),
         "min", limits["psrr"]),
        (Row("ota_psrr", "OTA's own rejection at 1 MHz", lambda r: r["psrr"]["own_db"], False, "dB", 1),
         "min", front.psrr["ota_allocation_db"]),
        (Row("sense_vdd", "SENSE to VDD that 40 dB allows", lambda r: r["psrr"]["sense_max"], False, "fF", 1e15),
         "min", front.psrr["sense_vdd_ff"] * FEMTO),
        (Row("transfer_error", "transfer error budget", lambda r: max(t["total"] for t in r["error"].values()), True,
             "%", 1), "max", limits["transfer_error"]),
        (Row("release", "reset step left at the clamp edge", lambda r: r["release"], True, "%", 1),
         "max", limits["transfer_error"] / 10),
        (Row("headroom", "smallest headroom of any stack", lambda r: min(r["headroom"].values()), False, "mV", 1e3),
         "min", levers["headroom_margin_mv"] * 1e-3),
        (Row("residue_range", "largest residue while tracking", lambda r: r["residue_units"], True, "units", 1),
         "max", front.front["tracking_units"]),
        (Row("kick", "output branch over the kick's current", lambda r: r["branch"] / r["steered"], False, "", 1),
         "min", 1.0),
        (Row("slew", "output branch over the slew current", lambda r: r["branch"] / r["slew_need"], False, "", 1),
         "min", 1.0),
        (Row("loop_gain", "loop gain", lambda r: 20 * math.log10(r["loop_gain"]), False, "dB", 1), "min", 60.0),
    ]


def verdicts(front, records):
    """For each budget: its worst record, figure, limit and whether it is met (and met with the aimed margin)."""
    found = []
    for row, sense, limit in rows(front):
        record = worst(records, row.figure, row.largest)
        value = row.figure(record)
        met = value <= limit if sense == "max" else value >= limit
        if row.aim:
            # the tail is sized to land exactly on the aim, so allow for rounding there
            aimed = value <= limit * (1 - front.margin) * (1 + 1e-9) if sense == "max" else \
                value >= limit * (1 + front.margin) * (1 - 1e-9)
        else:
            aimed = met
        margin = (limit - value) / limit if sense == "max" else (value - limit) / abs(limit)
        found.append({"row": row, "sense": sense, "limit": limit, "value": value, "record": record, "met": met,
                      "aimed": aimed, "margin": margin})
    return found


def study(front):
    """Size and evaluate every step of levers."""
    steps = []
    for label, levers in front_design.STEPS:
        sizing = front.size(levers)
        records = [front.evaluate(condition, sizing) for condition in conditions()]
        steps.append({"label": label, "sizing": sizing, "records": records, "verdicts": verdicts(front, records)})
    return steps


def first_closing(steps):
    """The first step that meets every budget with the aimed margin, leaving out rows that no step meets,
    and the names of those rows."""
    out_of_reach = {verdict["row"].name for verdict in steps[0]["verdicts"]
                    if not any(step_verdict["aimed"] for step in steps for step_verdict in step["verdicts"]
                               if step_verdict["row"].name == verdict["row"].name)}
    for index, step in enumerate(steps):
        if all(verdict["aimed"] for verdict in step["verdicts"] if verdict["row"].name not in out_of_reach):
            return index, out_of_reach
    return len(steps) - 1, out_of_reach


def choose(studies):
    """One step of levers for every kit: the first that closes on all of them, since each step adds to the last."""
    index = max(first_closing(steps)[0] for steps in studies.values())
    return index


def _f(value, digits=3):
    if value is None:
        return "none"
    if isinstance(value, float) and not math.isfinite(value):
        return "inf" if value > 0 else "nan"
    return f"{value:.{digits}g}"


def _pick(front, records):
    """The named conditions' records, in the order of NAMED."""
    by_condition = {record["condition"]: record for record in records}
    return [(name, by_condition[condition]) for name, condition in NAMED.items()]


def tables(front, steps, chosen):
    kit = front.kit
    records = chosen["records"]
    sizing = chosen["sizing"]
    named = _pick(front, records)
    found = []

    def with_worst(title, header, figure, columns, largest=True, note=""):
        table = Table(title, ["condition"] + header, note=note)
        for name, record in named:
            table.rows.append([name] + columns(record))
        record = worst(records, figure, largest)
        table.rows.append([f"worst: {record['condition'].label(kit)}"] + columns(record))
        found.append(table)

    # passives
    resistor, mim = front.passives.resistor, front.passives.mim
    table = Table("Passives from the kit's models", ["corner", "sheet at -40 C", "sheet at 27 C", "sheet at 85 C",
                                                     "TC1 (1/K)", "MIM unit at 27 C"])
    for corner in ("low", "typ", "high"):
        table.rows.append([corner] + [f"{resistor.sheet_ohm[(corner, temp)]:.1f} ohm" for temp in (-40, 27, 85)] +
                          [f"{resistor.tc1[corner]:.3e}", f"{mim.unit_ff[(corner, 27)]:.1f} fF"])
    table.note = (f"Resistor {resistor.model}, MIM {mim.model} unit of {mim.unit_um[0]:g} um by {mim.unit_um[1]:g} um, "
                  f"mismatch of a unit {_f(mim.mismatch_pct)} % sigma.")
    found.append(table)

    # bias schemes
    table = Table("Bias current over its typical value", ["condition", "R / R typical", "constant-gm core",
                                                          "referred to VREF"])
    for name, condition in NAMED.items():
        table.rows.append([name, _f(front.resistor(condition)), _f(front.spread(condition, False)),
                           _f(front.spread(condition, True))])
    spreads = {reference: [front.spread(condition, reference) for condition in conditions()] for reference in (False, True)}
    table.rows.append(["every condition", "", *(f"{_f(min(values))} to {_f(max(values))}" for values in spreads.values())])
    found.append(table)

    # levers
    table = Table("Levers, each step adding to the one above", ["step", "tail", "branch", "current at typical",
                                                              "worst current", "worst noise", "worst settling",
                                                              "rows short of the aim"])
    for step in steps:
        marks = {verdict["row"].name: verdict for verdict in step["verdicts"]}
        typical = next(record for record in step["records"] if record["condition"] == TYPICAL)
        short = [name for name, verdict in marks.items() if not verdict["aimed"]]
        table.rows.append([
            step["label"], f"{step['sizing'].tail * 1e6:.2f} uA", f"{step['sizing'].branch * 1e6:.2f} uA",
            f"{typical['current']['total'] * 1e6:.2f} uA",
            f"{marks['supply_current']['value'] * 1e6:.2f} uA ({name_of(marks['supply_current']['record']['condition'], kit)})",
            f"{marks['cap_noise']['value'] * 1e15:.3f} fF ({name_of(marks['cap_noise']['record']['condition'], kit)})",
            f"{marks['settling']['value'] * 1e9:.0f} ns ({name_of(marks['settling']['record']['condition'], kit)})",
            ", ".join(short) or "none"])
    found.append(table)

    # devices
    typical = next(record for record in records if record["condition"] == TYPICAL)
    table = Table("Devices at typical", ["device", "kind", "L", "W", "current", "gm/ID", "VGS", "gm", "gm/gds", "fT",
                                         "gamma", "1/f at 10 kHz", "1/f slope"])
    for role, device in sizing.devices.items():
        point = typical["point"][role]
        flicker = point["flicker_w_a2_hz_um"] * device.width
        table.rows.append([role, kit.device(device.kind)["model"], f"{device.length:g} um",
                           f"{device.units} x {device.unit_width:g} um", f"{device.current * 1e6:.2f} uA",
                           f"{point['gm_id_per_v']:.1f}", f"{point['vgs_v']:.3f} V",
                           f"{typical['gm'][role] * 1e6:.1f} uS", f"{point['gm_gds']:.0f}",
                           f"{point['ft_hz'] / 1e6:.0f} MHz", f"{point['gamma']:.2f}",
                           f"{flicker:.3g} A2/Hz", _f(point["flicker_slope"])])
    table.note = (f"Folding sinks and top sources at gm/ID {sizing.folding_gm_id:g}, Chys {sizing.chys * 1e15:.2f} fF "
                  f"per side.")
    found.append(table)

    # charge transfer
    def transfer(record):
        caps = record["caps"]
        unit = front.unit(record["condition"])
        step = front.vref * unit / caps["cf"]
        return [f"{step * 1e3:.1f} mV", f"{record['residue_units'] * step * 1e3:.0f} mV",
                f"{record['error'][min(front.front['cx_pf'])]['common']:.3f} %",
                f"{record['error'][max(front.front['cx_pf'])]['common']:.3f} %",
                f"{20 * math.log10(record['gain']):.1f} dB", f"{20 * math.log10(record['loop_gain']):.1f} dB",
                f"{max(t['loop'] for t in record['error'].values()):.4f} %"]
    with_worst("Charge transfer", ["Vout for one unit", "Vout at the largest residue", "common mode at 2 pF",
                                   "common mode at 12 pF", "OTA gain", "loop gain", "loop gain error"],
               lambda r: r["residue_units"] * front.vref * front.unit(r["condition"]) / r["caps"]["cf"], transfer,
               note="Differential OTA output. The residue range is the plan's one unit, the hysteresis and three "
                    "sigma of the comparator's offset limit.")

    # CDS network
    def network(record):
        caps = record["caps"]
        per_unit = front.vref * front.unit(record["condition"]) / caps["cf"] * caps["g"]
        shift = hysteresis(vdd=front.vdd(record["condition"]), chys=caps["chys"], ch=caps["ch"],
                           c_comparator=front.conditions_of_kit["comparator_input_ff"] * FEMTO)
        return [f"{caps['cc'] * 1e12:.2f} pF", f"{caps['ch'] * 1e12:.2f} pF", f"{caps['chys'] * 1e15:.2f} fF",
                f"{caps['g']:.3f}", f"{per_unit * 1e3:.1f} mV", f"{shift * 1e3:.1f} mV",
                f"{shift / per_unit:.2f}", f"{record['residue_units']:.2f}"]
    with_worst("CDS network", ["Cc", "Ch", "Chys", "g", "one unit at the comparator", "hysteresis", "hysteresis in units",
                               "residue range in units"], lambda r: r["residue_units"], network,
               note=f"ADC load {front.front['cadc_pf']:g} pF per side and {front.cds['parasitic_ff']:g} fF of wiring "
                    f"on each CDS node.")

    # settling
    def settling(record):
        caps = record["caps"]
        return [f"{record['gm']['pair'] * 1e6:.1f} uS", f"{caps['beta']:.4f}", f"{caps['cleff'] * 1e12:.2f} pF",
                f"{record['tau'] * 1e9:.0f} ns", f"{record['settle'] * 1e9:.0f} ns",
                f"{record['settle_simulated'] * 1e9:.0f} ns",
                f"{record['hold_error'] * 100:.4f} %", f"{record['kick'] * 1e3:.1f} mV",
                f"{record['steered'] * 1e6:.2f} uA", f"{record['branch'] * 1e6:.2f} uA",
                f"{record['slew_need'] * 1e6:.2f} uA"]
    with_worst("Settling at Cx = 12 pF", ["gm", "beta", "CLeff", "tau", "settled", "settled, resistor as simulated",
                                          "left at the hold edge",
                                          "kick", "steered by the kick", "branch", "slew current"],
               lambda r: r["settle"], settling,
               note="Timed from the clamp edge with the excitation edge 0.1 us late, the ADC's load included. The "
                    "bias follows the resistor's card; the column beside it takes the resistor as ngspice simulates "
                    "it, which is what a bench will show.")

    # supply current
    def current(record):
        parts = record["current"]
        return [f"{parts[name] * 1e6:.3f} uA" for name in ("ota_active", "ota_standby", "bias_core", "excitation",
                                                            "logic", "total")] + \
            [f"{record['current_simulated']['total'] * 1e6:.3f} uA"]
    with_worst("Supply current at 10 kS/s", ["OTA active", "OTA standby", "bias core", "excitation", "logic", "total",
                                             "total, resistor as simulated"],
               lambda r: r["current"]["total"], current,
               note="The bias-derived parts follow the resistor's card. The last column takes the resistor as ngspice "
                    "simulates it, which is what the supply bench will show before it scales its figure by the card.")

    # noise
    def noise(record):
        terms = record["noise"]
        return [f"{record['gamma_nf']:.2f}", f"{terms['ota'] * 1e15:.3f} fF", f"{terms['clamp'] * 1e15:.3f} fF",
                f"{terms['thermal'] * 1e15:.3f} fF", f"{terms['flicker'] * 1e15:.3f} fF",
                f"{terms['total'] * 1e15:.3f} fF", f"{terms['adc'] * 1e15:.3f} fF"]
    with_worst("Capacitance noise", ["gamma nf", "OTA thermal, two samples", "clamps through 1/g", "thermal total",
                                     "OTA 1/f through CDS", "total", "ADC's own, apart"],
               lambda r: r["noise"]["total"], noise,
               note="The 1/f term takes each device's 1/f density and slope from the tables at its current, refers "
                    "the pair's, the sinks' and the top sources' to the input, and integrates them through the loop's "
                    "pole and the CDS filter |2 sin(pi f T)|^2 with T = 5 us. The ADC's own kT/Cadc belongs to the "
                    "ADC and is stated apart.")

    # supply rejection
    def rejection(record):
        terms = record["psrr"]
        return [f"{terms['fraction']:.3f}", f"{terms['sense'] * 1e6:.1f} uV", f"{terms['factor']:.2f}",
                f"{terms['factor_locked']:.2f}", f"{terms['own_needed_db']:.1f} dB", f"{terms['reading_db']:.1f} dB",
                f"{terms['sense_max'] * 1e15:.1f} fF", f"{terms['pins_gain_db']:.1f} dB"]
    def own(record):
        terms = record["psrr"]
        cells = []
        for cx_pf, end in terms["ends"].items():
            cells += [f"{end['common'] * 1e6:.0f} uV / {end['common_allowed'] * 1e6:.0f} uV",
                      f"{end['from_common'] * 1e6:.1f} + {end['mismatch'] * 1e6:.1f} uV = {end['own_db']:.1f} dB"]
        return cells
    header = []
    for cx_pf in front.front["cx_pf"]:
        header += [f"common mode / allowed at {cx_pf:g} pF", f"from common mode + mismatch at {cx_pf:g} pF"]
    with_worst("OTA's own rejection at 1 MHz", header, lambda r: r["psrr"]["own_db"], own, largest=False,
               note=f"{front.psrr['ripple_mv']:g} mV of ripple. The top sources' and the tail's gate lines carry "
                    f"{front.gate_line_share() * 100:.2g} % of it ({front.psrr['gate_line_ground_ff']:g} fF to ground against "
                    f"{front.psrr['gate_line_decoupling_pf']:g} pF to VDD), the CMFB drives "
                    f"{front.psrr['cmfb_share'] * 100:g} % of the sinks' gm, and the top sources differ by "
                    f"{front.psrr['mismatch_sigmas']:g} sigma of their mismatch. The output common mode returns "
                    f"through Cf to the unequal summing nodes, Cf (1/C+ - 1/C-) / beta, times the loop's share at "
                    f"1 MHz. The allowed common mode is what leaves the OTA its "
                    f"{front.psrr['ota_allocation_db']:g} dB with the mismatch term.")

    with_worst("Supply rejection at 1 MHz", ["loop share", "from 10 fF SENSE to VDD", "CDS at 5.5 periods",
                                             "CDS at 5.0 periods", "OTA's own needed", "reading with the OTA's allocation",
                                             "SENSE to VDD allowed", "pins read better by"],
               lambda r: r["psrr"]["reading_db"], rejection, largest=False,
               note=f"{front.psrr['ripple_mv']:g} mV of ripple, CLK at {front.psrr['clock_khz']:g} kHz, the OTA's own "
                    f"rejection allocated {front.psrr['ota_allocation_db']:g} dB, referred to the OTA output.")

    # headroom
    def headroom(record):
        return [f"{value * 1e3:.0f} mV" for value in record["headroom"].values()] + \
            [f"{record['swing'] * 1e3:.0f} mV", f"{record['offset'] * 1e3:.2f} mV", f"{record['offset_swing'] * 1e3:.0f} mV"]
    with_worst("Headroom of each stack", ["input", "pair drain", "output low", "output high", "n cascode bias",
                                          "p cascode bias", "residue swing per side", "OTA offset sigma",
                                          "offset per side at 3 sigma"],
               lambda r: min(r["headroom"].values()), headroom, largest=False,
               note="The output stacks carry the residue's swing and three sigma of the OTA's offset over 2 beta. The "
                    "offset is the pair's, the sinks' and the top sources' threshold mismatch from the kit's "
                    "coefficients, referred to the input through their gm.")

    # transfer error
    def error(record):
        cells = []
        for terms in record["error"].values():
            cells.append(" + ".join(_f(terms[name], 2) for name in ("common", "injection", "mismatch", "loop")) +
                         f" = {terms['total']:.3f} %")
        return cells + [f"{record['release']:.2g} %"]
    with_worst("Transfer error budget", [f"at {value:g} pF" for value in front.front["cx_pf"]] +
               ["reset step at the clamp edge"], lambda r: max(t["total"] for t in r["error"].values()), error,
               note="Terms: common mode, charge injection (the plan's allocation), bank mismatch at three sigma, finite "
                    "loop gain, in percent of span, with one unit of residue.")

    # verdicts
    table = Table("Budgets against their limits", ["row", "worst", "limit", "margin", "at", "verdict"])
    for verdict in chosen["verdicts"]:
        row = verdict["row"]
        state = "met" if verdict["aimed"] else "met, under the aimed margin" if verdict["met"] else "unmet"
        if row.aim and verdict["aimed"]:
            state = "met with the aimed margin"
        table.rows.append([f"{row.name} ({row.about})", f"{_f(verdict['value'] * row.scale, 4)} {row.unit}",
                           f"{'<=' if verdict['sense'] == 'max' else '>='} {_f(verdict['limit'] * row.scale, 4)} {row.unit}",
                           f"{verdict['margin'] * 100:.0f} %", name_of(verdict["record"]["condition"], kit), state])
    found.append(table)
    return found
