# Made-up excerpt in the form of the maximal deck, with no M2.c1 check.
-> do
    Via1.ext_enclosed(Metal2, 0.005.um, max_angle: 180)
end.().output("M2.c", "Min. Metal2 enclosure of Via1 = 0.005")
