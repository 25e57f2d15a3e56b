import argparse
from pathlib import Path

from plaq import rules
from plaq.cpus import cores


def microns(nm):
    return f"{nm / 1000:.3f}"


def main():
    parser = argparse.ArgumentParser(description="Write the rule table values that block/flow.tcl reads.")
    parser.add_argument("output", type=Path)
    options = parser.parse_args()
    table = rules.load()

    # Magic grows each tap in steps, so its reach is the sum of the steps and not the rule's limit
    reach = min(sum(table.lu2_steps), sum(table.lu3_steps))

    values = {
        "site_name": table.site_name,
        "site_width": microns(table.site_width),
        "site_height": microns(table.height),
        "rail_layer": table.rail_layer,
        "rail_width": microns(table.rail_width),
        "band_layer": table.band_layer,
        "band_width": microns(table.band_width),
        "band_centres": " ".join(microns(centre) for centre in table.band_centres),
        "band_nets": " ".join(table.band_nets),
        "tap_reach": microns(reach),
        "threads": cores(),
    }
    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text("".join(f"set {name} {{{value}}}\n" for name, value in values.items()))


if __name__ == "__main__":
    main()
