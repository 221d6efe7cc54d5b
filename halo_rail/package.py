from halo_rail import kit

INDUCTANCE = 2.0          # nH per supply pin, the 44-pin QFP of the substrate-noise report, section 2.2
RAILS = {"vdd": ("vdd_p", "vdd_i"), "vss": ("vss_i", "vss_p")}


class PackageError(Exception):
    pass


def supplies(vdd, inductance=0.0):
    """Supply lines of a deck: the local rails vdd_i and vss_i on ideal sources, or, with an inductance in nH,
    each rail through its own inductor to its ideal source. VDD and VSS keep their names in both, so that
    i(VDD) and i(VSS) are the currents through the package pins."""
    if inductance == 0:
        return [f"VDD vdd_i 0 {vdd}", "VSS vss_i 0 0"]
    if inductance < 0:
        raise PackageError(f"a package of {inductance:g} nH")
    (vdd_pin, vdd_rail), (vss_rail, vss_pin) = RAILS["vdd"], RAILS["vss"]
    return [f"VDD {vdd_pin} 0 {vdd}", f"LVDD {vdd_pin} {vdd_rail} {inductance:g}n",
            f"VSS {vss_pin} 0 0", f"LVSS {vss_rail} {vss_pin} {inductance:g}n"]


def inductors(deck):
    """Henries between each package pin and its local rail, read back from a deck; exactly one inductor must
    join them on each rail."""
    found = {rail: [] for rail in RAILS}
    for number, line in enumerate(deck.splitlines(), start=1):
        words = line.split()
        if not words or words[0][0].upper() != "L":
            continue
        if len(words) < 4:
            raise PackageError(f"line {number} is an inductor without a value: {line.strip()!r}")
        for rail, nodes in RAILS.items():
            if {words[1].lower(), words[2].lower()} == set(nodes):
                try:
                    found[rail].append(kit.spice_number(words[3]))
                except kit.KitError as error:
                    raise PackageError(f"line {number}: {error}") from None
                break
        else:
            raise PackageError(f"line {number} is an inductor off the package network: {line.strip()!r}")
    for rail, values in found.items():
        if len(values) != 1:
            raise PackageError(f"the deck holds {len(values)} inductors between {' and '.join(RAILS[rail])}")
    return {rail: values[0] for rail, values in found.items()}
