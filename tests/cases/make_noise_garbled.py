# writes noise_garbled.raw, an ascii noise density plot with one mangled value
from pathlib import Path

TEXT = """Title: tidlo noise model densities
Date: Thu Jan  1 00:00:00  1970
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 3
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise_r.xdut.xtank.r1\tvoltage-density
Values:
 0\t1.000000e+04
\t2.310000e-11
\t1.020000e-11
 1\t1.584893e+04
\t2.2x0000e-11
\t1.020000e-11
 2\t2.511886e+04
\t2.300000e-11
\t1.020000e-11
"""


def main(path=Path(__file__).with_name("noise_garbled.raw")):
    path.write_text(TEXT)
    return path


if __name__ == "__main__":
    main()
