"""The model's part of the blocks bench: its block runs, the budget, the error tables, training and margins."""

import re
from pathlib import Path

import numpy as np

from kobus.waves import crossings
from model import agreement, budget, characterise, margins, table

LENGTHS = (8, 4)
WORD_CLOCK_NS = 8.0

# The specification's setup and hold limit, against which the charged margins choose the strength.
MARGIN_LIMIT_UI = 0.15

# Training's minimum-strength register as the controller writes it for each length: the weakest strength whose
# setup and hold, every budget term charged, meet MARGIN_LIMIT_UI at every corner, read from the blocks runs at
# tt, ss and ff of commit 3d2a6c5 with the budget's present sigmas (design notes, Every mismatch charged). ss
# needs 3 segments over 8 mm and 2 over 4 mm; blocks prints what each corner needs as charged_strength_<L>mm.
MIN_STRENGTH = {8: 3, 4: 2}


def prepare(folder, header, netlists, corner_name, corner, note, measured=None, jobs=3, lengths=LENGTHS):
    """Characterisation of the corner over lengths, with the strobe path's supply sensitivity at the code that
    8 mm (or the first length, without 8 mm) should train to."""
    folder = Path(folder)
    char = characterise.run_blocks(folder, header, netlists, corner_name, corner, jobs=jobs, measured=measured,
                                   note=note, lengths=lengths)
    code = characterise.predicted_code(char, 8 if 8 in lengths else lengths[0])
    characterise.add_supply(char, folder, header, netlists, corner, code)
    note(f"supply-step run at code {code}: {char['cpu_s']['supply']:.0f} s")
    record = folder / "characterisation.json"
    characterise.write_case(record, {**characterise.coarse(char),
                                     "generator": f"written at {corner_name} for reading by hand"})
    note(f"characterisation written to {record}; no bench reads it")
    return char


def write_tables(char, folder, lengths=LENGTHS):
    paths = {}
    for length in lengths:
        path = Path(folder) / f"table_{length}mm.memh"
        table.write_memh(path, table.error_table(char, length), table.info(char, length))
        paths[length] = path
    return paths


def slug(name):
    return re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")


def composition_check(char):
    """Model against the launch run's transistor waveform at the slicer input, same bits, neighbours quiet.

    Returns the median and largest difference of the crossing times (ps) and the
    strobe_rx delay in place against its block figure.
    """
    check = char.get("launch_check") or {}
    if check.get("core_t") is None:
        return None
    t = np.asarray(check["core_t"])
    sent = characterise.prbs7(check["bits"])
    pair = characterise.edge_pair(char, characterise.launch_length(char), characterise.LAUNCH_STRENGTH)
    start = float(characterise.bit_starts(2))
    keep = t > start
    model = characterise.edges.superpose(pair, sent, float(characterise.bit_starts(0)) + char["launch"]["data_ps"]
                                         * 1e-12, t[keep])
    level = char["vdd"] / 2
    modelled = crossings(t[keep], model, level)
    simulated = crossings(t[keep], np.asarray(check["core_v"])[keep], level)

    # the run goes on past the bits sent, so only crossings of sent bits are paired
    simulated = simulated[simulated < modelled[-1] + characterise.UI / 2]
    nearest = np.abs(simulated[:, None] - modelled[None, :]).argmin(axis=1)
    if simulated.size < 4 or np.unique(nearest).size != simulated.size:
        raise characterise.CharacterisationError("model and launch run crossings do not pair up")
    modelled = modelled[nearest]
    errors = 1e12 * (modelled - simulated)
    return {"median_ps": float(np.median(errors)), "largest_ps": float(errors[np.argmax(np.abs(errors))]),
            "strobe_rx_ps": char["launch"]["strobe_rx_in_situ_ps"] - char["strobe_rx"]["delay_ps"]}


def budget_figure(term):
    return f"budget_{slug(term.name)}_{term.unit}"


def print_budget(char, say, note, codes):
    """Every term at the 8 mm codes as a figure, and a note after it with its name, whether it is charged and its
    source, which the datasheet reads."""
    strength, vref_code, delay_code = codes
    for term in budget.terms(char, delay_code, vref_code, strength):
        say(budget_figure(term), term.value)
        note(f"{budget_figure(term)} is {'charged' if term.charged else 'printed, not charged'}: {term.name}; "
             f"{term.source}")


def margin_plot(found_table, info, codes, path, title):
    """Errors against delay code at the trained Vref, every strength, and the Vref shmoo of the trained one."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    strength, vref_code, delay_code = codes
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 6), dpi=100, sharex=True)
    for row in range(4):
        top.plot(np.arange(256), found_table[row, vref_code], lw=1, label=f"{row + 1} seg")
    top.axvline(delay_code, color="k", ls=":", lw=1)
    top.set_ylabel(f"errors a window, Vref code {vref_code}")
    top.set_ylim(-5, 260)
    top.legend(fontsize=8, loc="upper right")
    top.set_title(title, fontsize=9)
    bottom.imshow(found_table[strength - 1] > 0, aspect="auto", origin="lower", cmap="Greys",
                  extent=(-0.5, 255.5, -0.5, 63.5), interpolation="nearest")
    bottom.plot([delay_code], [vref_code], "r+", ms=10)
    bottom.set_xlabel(f"delay code ({info['codes_per_ui']:.0f} codes a UI)")
    bottom.set_ylabel(f"Vref code, {strength} seg (black fails)")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def length_margins(char, length, codes, say, note):
    """The model's eyes, setup and hold over one length at its codes."""
    strength, vref_code, delay_code = codes
    threshold = characterise.vref_levels(char)[vref_code]
    for node, (height, width) in margins.pda_eyes(char, length, strength, threshold).items():
        say(f"model_pda_eye_height_{length}mm_{node}_mv", height)
        say(f"model_pda_eye_width_{length}mm_{node}_ui", width)
    result = margins.margins(char, length, strength, vref_code, delay_code)
    say(f"setup_margin_{length}mm_ui", result["setup_ui"])
    say(f"hold_margin_{length}mm_ui", result["hold_ui"])
    note(f"{length} mm at strength {strength}, Vref {vref_code}, delay {delay_code}: worst-case eye "
         f"{result['height_mv']:.0f} mV, setup edge {result['setup_edge_ps']:.0f} ps ({result['setup_slicer']} "
         f"slicer), hold edge {result['hold_edge_ps']:.0f} ps ({result['hold_slicer']} slicer), less "
         f"{result['side_terms_ps']:.0f} ps a side")
    return result


def length_ber(char, length, codes, say, note):
    """The model's BER estimate over one length at its codes, with the noise and jitter it assumes."""
    ber, assumed = margins.log10_ber(char, length, *codes)
    say(f"log10_ber_{length}mm", ber)
    note(f"BER estimate over {length} mm: Gaussian noise of {assumed['sigma_v_mv']:.1f} mV sigma, Gaussian jitter of "
         f"{assumed['sigma_t_ps']:.1f} ps sigma followed across the UI, fixed shifts of {assumed['fixed_t_ps']:.0f} ps "
         f"and {assumed['fixed_v_mv']:.1f} mV in their worst direction, PRBS7 with both neighbours")
    return ber


def run(folder, header, netlists, corner_name, corner, say, note, train=None, measured=None, jobs=3):
    """Block runs, budget, tables, training through train(table_path, workdir) and the margin rows."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    char = prepare(folder / "runs", header, netlists, corner_name, corner, note, measured, jobs=jobs)
    say("strobe_ps_per_mv", char["supply"]["ps_per_mv"])
    say("aperture_overdrive_mv", char["aperture"]["overdrives_mv"][0])
    unresolved = char["aperture"].get("unresolved") or {}
    say("aperture_unresolved_cases", len(unresolved))
    for case, reason in unresolved.items():
        note(f"aperture case {case} did not resolve in the search ({reason}); the whole search is charged")
    say("slicer_sampling_ps", char["aperture"]["sampling_ps"])

    # the same search at the lane's slowest edge; the budget charges the wider aperture
    lane_slope = char["aperture"]["lane_slope"]
    say("aperture_stock_edge_ps", char["aperture"]["aperture_ps"])
    say("aperture_lane_slope_ps", lane_slope["aperture_ps"])
    say("slicer_sampling_lane_slope_ps", lane_slope["sampling_ps"])
    say("aperture_lane_slope_unresolved_cases", len(lane_slope.get("unresolved") or {}))
    note(f"aperture at {lane_slope['edge_slope_mv_per_ps']:g} mV/ps against the stock edge's "
         f"{char['aperture']['edge_slope_mv_per_ps']:.1f} mV/ps at the eye edge's overdrive")
    for name, seconds in char["cpu_s"].items():
        say(f"model_run_{name}_cpu_s", seconds)

    # composition of the sampling phase
    # A check that cannot pair the crossings says so and prints no figure; the margins still follow.
    try:
        check = composition_check(char)
    except characterise.CharacterisationError as error:
        note(f"composition check against the launch run not made: {error}")
        check = None
    if check:
        say("model_core_crossing_error_ps", check["largest_ps"])
        say("model_strobe_rx_in_place_error_ps", check["strobe_rx_ps"])
    for name in ("data_input_slope_ps", "strobe_input_slope_ps"):
        say(f"model_{name}", char["launch"][name])
    composed = characterise.path_estimate_ps(char, char["supply"]["code"])
    say("model_strobe_path_composition_error_ps", composed - char["supply"]["path_even_ps"])
    note(f"delay table interpolated to 256 codes from the {len(char['delay']['codes'])} measured codes")

    # tables
    paths = write_tables(char, folder)
    found = {length: table.read_memh(path) for length, path in paths.items()}

    # training on each channel, from the strength that the charged margins need
    codes, cycles = {}, {}
    for length in LENGTHS:
        found_table, info = found[length]
        needed, by_strength = margins.charged_minimum_strength(char, found_table, length, MARGIN_LIMIT_UI)
        say(f"charged_strength_{length}mm", 5 if needed is None else needed)
        note(f"{length} mm: setup and hold with every term charged at each strength's best codes: " + ", ".join(
            f"{strength} seg {'no passing code' if pair is None else f'{pair[0]:.3f} / {pair[1]:.3f} UI'}"
            for strength, pair in by_strength.items())
            + f"; training starts at strength {MIN_STRENGTH[length]}")
        trained = None
        if train is not None:
            workdir = folder / f"train_{length}mm"
            workdir.mkdir(exist_ok=True)
            trained = train(paths[length], workdir, case=dict(min_strength=MIN_STRENGTH[length]))
            cycles[length] = trained["cycles"]
            note(f"{length} mm: training run {trained['cpu_s']:.2f} CPU s")
            if trained["failure"]:
                note(f"{length} mm: training ended in failure {trained['failure']} ({trained['failure_name']}); "
                     "margins below are at the best codes the model finds")
                trained = None
            else:
                codes[length] = (trained["strength"], trained["vref_code"], trained["delay_code"])
        else:
            note(f"{length} mm: no training run; margins below are at the best codes the model finds")
        if trained is None:
            best = margins.best_codes(found_table, 4)
            if best is None:
                best = margins.fewest_errors(found_table, 4)
                note(f"{length} mm: no code passes at strength 4; margins below are at the codes with the "
                     f"fewest errors, Vref {best[0]} and delay {best[1]}")
            codes[length] = (4, *best)
        for name, value in zip(("strength", "vref_code", "delay_code"), codes[length]):
            say(f"model_{name}_{length}mm", value)
        length_margins(char, length, codes[length], say, note)

    # the budget at the 8 mm codes
    print_budget(char, say, note, codes[8])
    found_terms = budget.terms(char, codes[8][2], codes[8][1], codes[8][0])
    height, left = margins.voltage_left_mv(char, 8, codes[8][0], codes[8][2], found_terms)
    say("budget_voltage_left_8mm_mv", left)
    for length in LENGTHS:
        length_ber(char, length, codes[length], say, note)
    if cycles:
        say("training_time_us", max(cycles.values()) * WORD_CLOCK_NS / 1000)
        note("training cycles " + ", ".join(f"{length} mm {count}" for length, count in cycles.items()))
    return char, codes


def agreement_figures(char, waves, bits, threshold, strength, start, say):
    """The model's eye against the transistor lane's at the RX bump over 8 mm, same bits."""
    result = agreement.compare(char, waves["time"], waves["bump"], bits, threshold, strength, start)
    say("model_eye_height_error_pct", result["height_error_pct"])
    say("model_eye_width_error_pct", result["width_error_pct"])
    return result


def main(argv=None):
    """Tables from a committed characterisation, training on them and the margin scan."""
    import argparse

    from kobus.logic import train

    parser = argparse.ArgumentParser(description="error tables, training and margin scan from a case file")
    parser.add_argument("--case", type=Path, required=True)
    parser.add_argument("--folder", type=Path, default=characterise.ROOT / "build/model/from_case")
    parser.add_argument("--plot", type=Path)
    args = parser.parse_args(argv)

    char = characterise.read_case(args.case)
    args.folder.mkdir(parents=True, exist_ok=True)
    paths = write_tables(char, args.folder)
    codes = {}
    for length, path in paths.items():
        result = train(path, args.folder / f"train_{length}mm")
        codes[length] = (result["strength"], result["vref_code"], result["delay_code"])
        found = margins.margins(char, length, *codes[length])
        print(f"{length} mm: failure {result['failure_name']}, codes {codes[length]}, {result['cycles']} cycles, "
              f"setup {found['setup_ui']:.3f} UI, hold {found['hold_ui']:.3f} UI")
    if args.plot:
        found_table, info = table.read_memh(paths[8])
        margin_plot(found_table, info, codes[8], args.plot,
                    f"model, 8 mm, {char['corner']}, from {args.case.name} (schematic block runs), "
                    "codes trained by kobus.logic")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
