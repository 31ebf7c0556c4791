# ---------------------------------------------------------------------------
# r5_strings.toml  raw PCell strings of design review finding R5
# ---------------------------------------------------------------------------
# Each case calls the SG13_dev nmos PCell with the raw strings and then the
# drawn-cell check with the sizes the strings were meant to give.

[[case]]
name    = "width_abc"
w       = "abc"
l       = "0.13u"
ng      = "1"
w_nm    = 2000
l_nm    = 130
refused = "drew nothing"

[[case]]
name    = "width_0285u"
w       = "0.285u"
l       = "0.13u"
ng      = "1"
w_nm    = 285
l_nm    = 130
refused = "no contact"

[[case]]
name    = "width_2uu"
w       = "2uu"
l       = "0.13u"
ng      = "1"
w_nm    = 2000
l_nm    = 130
refused = ""          # drawn as 2 um; only the string writer keeps it out

[[case]]
name    = "width_minus_1u"
w       = "-1u"
l       = "0.13u"
ng      = "1"
w_nm    = -1000
l_nm    = 130
refused = "w:"

[[case]]
name    = "length_005u"
w       = "2u"
l       = "0.05u"
ng      = "1"
w_nm    = 2000
l_nm    = 50
refused = "l:"

[[case]]
name    = "good_5_fingers"
w       = "10000n"
l       = "130n"
ng      = "5"
w_nm    = 10000
l_nm    = 130
refused = ""

[[case]]
name    = "length_just_under"
w       = "2000n"
l       = "125n"
ng      = "1"
w_nm    = 2000
l_nm    = 125
refused = "l:"

[[case]]
name    = "finger_just_under"
w       = "290n"
l       = "130n"
ng      = "2"
w_nm    = 290
l_nm    = 130
refused = "w:"

[[case]]
name    = "fingers_asked_wrong"
w       = "10000n"
l       = "130n"
ng      = "5"
w_nm    = 10000
l_nm    = 130
ng_asked = 4
refused = "ng:"

[[case]]
name    = "width_drawn_differs"
w       = "2000n"
l       = "130n"
ng      = "1"
w_nm    = 2010
l_nm    = 130
refused = "w, l:"
