* The cells of bench sweeps
* narzcd_bias, extracted by Magic
* narzcd_preamp, extracted by Magic
* narzcd_ncap, extracted by Magic
* narzcd_stage2
* narzcd_outstage
