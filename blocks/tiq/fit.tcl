namespace eval tiq {
    # np nn of the fit inverters, from 1:24 to 24:1
    variable fit_ratios {
        {1 24} {1 12} {1 6} {1 3} {1 1} {3 1} {6 1} {12 1} {24 1}
    }
}
