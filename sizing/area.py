"""Area estimates from device sizes.

The bitcell's size follows its layout script (layout/bitcell.tcl). Each half
cell stacks its inverter row, the storage node and the access device along
y, and the rows sit as close as their contacts and diffusion reach allow, so
the height follows the three lengths. Along x the cell holds the column's
6.0 um pitch of metal2 lines. The pull-up's edge is fixed at 2.55 um, and
the pull-down and access diffusions sit left of its well; once they would
come closer than the diffusion-to-tap spacing to the substrate tap at the
cell's edge, the pitch widens by the shortfall on both halves.

The sense amplifier is twice the sum of its device footprints (W + 0.4)(L + 0.9),
the factor covering wiring and well spacing.
"""

WORDS = 16
BITS = 16
SENSE_ROUTING = 2.0

# bitcell geometry of the layout script, um
CELL_PITCH = 6.0
PULL_UP_EDGE = 2.55
WELL_PAST_DIFFUSION = 0.31
WELL_TO_DIFFUSION = 0.34
ACCESS_X_MAX = 1.25
# substrate tap's right edge plus the diffusion-to-tap spacing
DIFFUSION_LEFT_MIN = 0.475 + 0.27
MARGIN = 0.35

# devices of the sense amplifier that the optimiser does not size
SENSE_FIXED = (
    (0.42, 0.15), (0.84, 0.15), (0.42, 0.15), (0.84, 0.15),
    (0.84, 0.15), (0.42, 0.15), (1.26, 0.15), (1.26, 0.15),
    (0.84, 0.15), (0.42, 0.15), (1.26, 0.15), (1.26, 0.15),
)


def grid(value):
    return round(value * 200) / 200


def reach(length):
    """Diffusion reach past a gate centre."""
    return length / 2 + 0.29


def contact_row(length):
    """Contact row offset from a gate centre."""
    return length / 2 + 0.145


def cell_size(w_pd, l_pd, w_pg, l_pg, w_pu, l_pu):
    y_inv = MARGIN + max(reach(l_pu), reach(l_pd), contact_row(l_pu) + 0.13,
                         contact_row(l_pd) + 0.16)
    y_q = y_inv + max(contact_row(l_pd), contact_row(l_pu)) + 0.34
    y_pg = max(y_inv + reach(l_pd) + 0.27 + reach(l_pg), y_q + 0.35)
    y_tap = y_q + 0.48
    height = max(y_pg + reach(l_pg), y_tap + 0.205) + MARGIN

    well_x = PULL_UP_EDGE - w_pu - WELL_PAST_DIFFUSION
    pd_left = well_x - WELL_TO_DIFFUSION - w_pd
    pg_left = min(ACCESS_X_MAX, well_x - WELL_TO_DIFFUSION - w_pg / 2) - w_pg / 2
    shortfall = max(0.0, DIFFUSION_LEFT_MIN - pd_left, DIFFUSION_LEFT_MIN - pg_left)
    return grid(CELL_PITCH + 2 * shortfall), grid(height)


def cell_area(*sizes):
    width, height = cell_size(*sizes)
    return width * height


def footprint(w, l):
    return (w + 0.4) * (l + 0.9)


def sense_area(w_in, l_in, w_ln, w_lp, l_lat, w_tail, w_rst, l_rst, fixed=SENSE_FIXED):
    sized = [(w_tail, 0.15), (w_in, l_in), (w_in, l_in), (w_ln, l_lat), (w_ln, l_lat),
             (w_lp, l_lat), (w_lp, l_lat)] + [(w_rst, l_rst)] * 4
    return SENSE_ROUTING * sum(footprint(w, l) for w, l in sized + list(fixed))


def array_area(cell, sense):
    return WORDS * BITS * cell + BITS * sense
