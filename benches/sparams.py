# ---------------------------------------------------------------- #
# sparams.py  trim pick, band S-parameters and noise figure        #
# ---------------------------------------------------------------- #

import sys

import rfdeck
from measure import band, datasheet, ngspice, noise, trim
from measure.checks import MeasureError

CODES = range(16)
BAND = "sp lin 18 3.1e9 4.8e9"


def sweep_codes(folder, header, netlist, name, codes):
    """.sp of the macro at each code; returns {code: (freq, 2x2 dd block)}."""
    header_path = folder / f"{name}.header.spice"
    header_path.write_text(header)
    loop = "\n".join(f"alterparam code={code}\nreset\n{BAND}\nwrdata {name}_{code}.txt {' '.join(rfdeck.S_VECTORS)}"
                     for code in codes)
    deck = f"* band S-parameters, {name} sweep\n{rfdeck.macro(header_path, netlist, 'ports', 'ports')}\n.control\nset wr_singlescale\nset wr_vecnames\n{loop}\n.endc\n.end\n"
    rfdeck.run(folder, name, deck)
    result = {}
    for code in codes:
        freq, modes = rfdeck.read_modes(folder / f"{name}_{code}.txt")
        result[code] = (freq, modes["dd"])
    return result


def mixer_only(folder, header, netlist, code):
    """Gain into the mixer alone, normalised as Sdd21 is (2 v_out / v_source)."""
    header_path = folder / "mixer.header.spice"
    header_path.write_text(header)
    deck = (f"* mixer load alone\n{rfdeck.macro(header_path, netlist, 'source', 'mixer')}\n.param code={code}\n"
            ".control\nset wr_singlescale\nset wr_vecnames\nac lin 18 3.1e9 4.8e9\nlet gain = 2*(v(outp)-v(outn))\n"
            "wrdata mixer.txt gain\n.endc\n.end\n")
    rfdeck.run(folder, "mixer", deck)
    freq, vectors = ngspice.read_wrdata(folder / "mixer.txt", ["gain"])
    return freq, vectors["gain"]


def noise_figure(folder, header, netlist, code):
    header_path = folder / "noise.header.spice"
    header_path.write_text(header)
    deck = (f"* noise figure at 4.8 GHz\n{rfdeck.macro(header_path, netlist, 'source', 'loads')}\n.param code={code}\n"
            ".control\nset wr_singlescale\nset wr_vecnames\nac lin 1 4.8e9 4.8e9\nlet gain = v(outp)-v(outn)\n"
            "wrdata gain.txt gain\nnoise v(outp,outn) vsource lin 1 4.8e9 4.8e9\nsetplot noise1\n"
            "wrdata onoise.txt onoise_spectrum\n.endc\n.end\n")
    rfdeck.run(folder, "noise", deck)
    _, gain = ngspice.read_wrdata(folder / "gain.txt", ["gain"])
    _, spectrum = ngspice.read_wrdata(folder / "onoise.txt", ["onoise_spectrum"])
    return noise.noise_figure_db_from_spectrum(spectrum["onoise_spectrum"][0], gain["gain"][0])


def extracted_cells(netlist):
    """Cells that signoff's netlist holds as extracted layouts, not schematics."""
    try:
        return datasheet.extracted_count(netlist.read_text())
    except (OSError, UnicodeDecodeError, MeasureError) as error:
        sys.exit(f"error: can't count the extracted cells of {netlist}: {error}")


def edge_lines(differences):
    """The picker's input, one figure a code in code order."""
    return [f"edge_difference_db_code_{code} = {value:.4f}" for code, value in sorted(differences.items())]


def main():
    folder, header, netlist = rfdeck.environment()
    print(f"extracted_cells = {extracted_cells(netlist)}")

    # tester's pick at 1.2 V and 27 C
    picked = sweep_codes(folder, rfdeck.tester_header(header), netlist, "pick", CODES)
    differences = {code: band.edge_difference_db(freq, dd[:, 1, 0]) for code, (freq, dd) in picked.items()}
    code = trim.pick_code(differences)

    # the corner's own supply and temperature
    measured = sweep_codes(folder, header, netlist, "corner", sorted({code, rfdeck.RESET_CODE}))
    freq, dd = measured[code]
    mixer_freq, mixer_gain = mixer_only(folder, header, netlist, code)
    ripple = max(band.ripple_db(freq, dd[:, 1, 0]), band.ripple_db(mixer_freq, mixer_gain))
    lowest = min(band.band_min_db(freq, dd[:, 1, 0]), band.band_min_db(mixer_freq, mixer_gain))
    reset_freq, reset_dd = measured[rfdeck.RESET_CODE]

    print("\n".join(edge_lines(differences)))
    print(f"code = {code}")
    print(f"sdd21_min_db = {lowest:.4f}")
    print(f"ripple_db = {ripple:.4f}")
    print(f"ripple_untrimmed_db = {band.ripple_db(reset_freq, reset_dd[:, 1, 0]):.4f}")
    print(f"sdd21_reset_min_db = {band.band_min_db(reset_freq, reset_dd[:, 1, 0]):.4f}")
    print(f"sdd11_max_db = {band.band_max_db(freq, dd[:, 0, 0]):.4f}")
    print(f"nf_db = {noise_figure(folder, header, netlist, code):.4f}")
    print(f"sdd21_ports_min_db = {band.band_min_db(freq, dd[:, 1, 0]):.4f}")
    print(f"ripple_ports_db = {band.ripple_db(freq, dd[:, 1, 0]):.4f}")
    print(f"ripple_mixer_db = {band.ripple_db(mixer_freq, mixer_gain):.4f}")


if __name__ == "__main__":
    main()
