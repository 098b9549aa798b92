* The cells of bench pd
* cedtick_timing, extracted by Magic
