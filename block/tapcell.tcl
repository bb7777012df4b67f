# The platform's own step, since the kit has no tap or endcap cells.
cut_rows

# PICSEL DECAPS
# picsel_decap_4 is the tap cell: one every 50 um along a row and offset by 25 um in the next, so every row holds it.
tapcell -tapcell_master picsel_decap_4 -tap_prefix PICSEL_DECAP_ -distance 25
