* The cells of bench trim
* cedtick_timing, extracted by Magic
