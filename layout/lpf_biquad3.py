import sys

import lpf_biquad1

if __name__ == "__main__":
    layout, cell = lpf_biquad1.build("lpf_biquad3")
    lpf_biquad1.write(layout, sys.argv[1])
