"""Area estimates from device sizes.

The bitcell places each half-cell's NMOS pair (access and pull-down) in
series on one diffusion and its pull-up on another, side by side along the
wordline. The fixed allowances are fitted so that the drawn cell
(pull-down 0.84/0.15, access 0.42/0.15, pull-up 0.42/0.5) comes out at
2.8 um by 4.0 um.

    width  = 2 (max(w_pd, w_pg) + w_pu) + 0.28
    height = max(l_pg + l_pd + 3 x 0.5, l_pu + 2 x 0.5) + 2.2

where 0.5 um is one contacted diffusion gap. The sense amplifier is twice
the sum of its device footprints (W + 0.4)(L + 0.9), the factor covering
wiring and well spacing.
"""

WORDS = 16
BITS = 16
CONTACT_GAP = 0.5
CELL_WIDTH_ALLOWANCE = 0.28
CELL_HEIGHT_ALLOWANCE = 2.2
SENSE_ROUTING = 2.0

# devices of the sense amplifier that the optimiser does not size
SENSE_FIXED = (
    (0.42, 0.15), (0.84, 0.15), (0.42, 0.15), (0.84, 0.15),
    (0.84, 0.15), (0.42, 0.15), (1.26, 0.15), (1.26, 0.15),
    (0.84, 0.15), (0.42, 0.15), (1.26, 0.15), (1.26, 0.15),
)


def cell_size(w_pd, l_pd, w_pg, l_pg, w_pu, l_pu):
    width = 2 * (max(w_pd, w_pg) + w_pu) + CELL_WIDTH_ALLOWANCE
    height = max(l_pg + l_pd + 3 * CONTACT_GAP, l_pu + 2 * CONTACT_GAP) + CELL_HEIGHT_ALLOWANCE
    return width, height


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
