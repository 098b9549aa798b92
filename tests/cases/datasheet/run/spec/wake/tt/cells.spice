* The cells of bench wake
* cedtick_timing, extracted by Magic
