# Symmetric and common-centroid arrays

Etaprint can be built with either of two arrays of the same ports, outline of ports and ring of 52 dummies.
The symmetric array (id_array) mirrors its unit cell about the cell's centre line, so Q and QB see the same
devices and wiring, and mirrors every other column and row so that neighbours share rails. The
common-centroid array (id_array_cc) keeps that cell but splits each device of the cross-coupled nMOS pair
into two minimum fingers placed as a cross-quad, one pair strip below the crossing of Q and QB and one above
it, so that the centroids of the Q-side and QB-side pair devices coincide. Su, Holleman and Otis compare the
same two layouts in Sections IV and V of "A Digital 1.6 pJ/bit Chip Identification Circuit Using Process
Variations": the common-centroid array cost them about 68% more area and 1.6 against 0.93 pJ/bit, its mean
Hamming distance over 19 dies was 64.16 against 64.70, its ones fraction 50.16% against 51.15% (both within
+-1.99% at 95% confidence), and the column means of their symmetric array rose from left to right while the
common-centroid array's showed no trend.

## How the figures were made

`make tradeoff` runs each step below and writes the tables of this page between its two markers. Every
figure comes from the extracted layout of an array, except the model's, which are estimates on offsets of
the extracted array, and the lever arms from the placement, which come from the layout script itself.

- The pair's lever arm is the centroid of the Q-side pair device (XMN1, or its two fingers) less that of the
  QB-side device (XMN2), per cell, from the same placement code that draws the array. A linear threshold
  gradient g moves a cell's offset by g times this arm through the pair.
- The offset finder bisects every core cell of each extracted array without mismatch, first flat (the
  systematic offset), then under an exaggerated linear threshold gradient imposed on each device in
  proportion to its drawn position, matched to the extracted devices by connectivity. A gradient on the pair
  alone checks the pair's lever arm. A gradient on every device gives the whole cell's arm.
- array_release releases 16 dies of each extracted array at tt through the schematic drivers and header,
  and dies 1 and 2 at slow_cold and fast_hot, for the bit balance, the ones fraction and the corner flips.
- The model runs dies 1 and 2 of the whole circuit with each array at every corner.
- A charge run gives the RST load of a core cell on the extracted array.

## Results

<!-- generated tables: begin -->
<!-- written by python3 -m etaprint.tradeoff document from make tradeoff steps run on commits 80838e7 to 7c5a40e -->

| figure | symmetric | common-centroid |
|---|---|---|
| array with its dummies and edge wiring (um2) | 5558 | 12132 |
| area a bit, with dummies and edge wiring (um2) | 43.4 | 94.8 |
| area a bit, the cell pitch alone (um2) | 26.5 | 61.0 |
| area a bit against the symmetric array | +0% | +118% |
| mean ones fraction over 16 dies at tt, with its standard error | 0.504 +- 0.009 | 0.498 +- 0.008 |
| lowest and highest ones fraction of a die | 0.453 to 0.578 | 0.453 to 0.555 |
| mean Hamming distance between dies (64 for ideal IDs) | 63.8 | 64.2 |
| slope of the column means, per column | +0.0045 | +0.0032 |
| pair lever arm in x from the placement, lowest to highest over the cells (um) | -0.570 to +0.570 | +0.000 to +0.000 |
| pair lever arm in y from the placement (um) | +0.000 to +0.000 | +0.000 to +0.000 |
| shift with 0.5 mV/um along x on the pair alone, measured over predicted | 1.09 | n/a |
| whole cell's lever arm in x, every device under 0.1 mV/um, lowest to highest (um) | -4.34 to +4.41 | -4.65 to +4.65 |
| whole cell's lever arm in y, every device under 0.1 mV/um, lowest to highest (um) | -0.04 to +0.04 | -0.04 to -0.04 |
| systematic offset, largest over inner core cells (mV) | 0.168 | 0.145 |
| systematic offset, largest over edge core cells (mV) | 0.496 | 0.145 |
| die 1 at tt: ones fraction, flips from tt | 0.453, 0.0% | 0.477, 0.0% |
| die 2 at tt: ones fraction, flips from tt | 0.500, 0.0% | 0.539, 0.0% |
| die 1 at slow_cold: ones fraction, flips from tt | 0.477, 3.9% | 0.500, 7.0% |
| die 2 at slow_cold: ones fraction, flips from tt | 0.469, 3.1% | 0.547, 0.8% |
| die 1 at fast_hot: ones fraction, flips from tt | 0.453, 1.6% | 0.477, 0.0% |
| die 2 at fast_hot: ones fraction, flips from tt | 0.500, 0.0% | 0.523, 1.6% |
| die 1: offset sigma at tt, model (mV) | 53.5 | 63.6 |
| die 2: offset sigma at tt, model (mV) | 45.4 | 36.3 |
| masked fraction at the worst corner and die, model | 3.7% (slow_cold 1) | 9.0% (slow_cold 1) |
| residual error of a kept bit there, model | 4.0e-05 | 1.5e-04 |
| RST load a core cell, extracted, tt (fF) | 26.5 | 66.5 |

Mean of each column over the 16 dies at tt:

| column | symmetric | common-centroid |
|---|---|---|
| 0 | 0.492 | 0.445 |
| 1 | 0.547 | 0.492 |
| 2 | 0.453 | 0.438 |
| 3 | 0.453 | 0.484 |
| 4 | 0.414 | 0.594 |
| 5 | 0.453 | 0.461 |
| 6 | 0.531 | 0.508 |
| 7 | 0.492 | 0.500 |
| 8 | 0.523 | 0.453 |
| 9 | 0.531 | 0.500 |
| 10 | 0.555 | 0.562 |
| 11 | 0.508 | 0.469 |
| 12 | 0.555 | 0.547 |
| 13 | 0.531 | 0.422 |
| 14 | 0.453 | 0.555 |
| 15 | 0.578 | 0.539 |

Runs:

- symmetric, dies: signoff sim signoff/id_array.toml array_release, tt with 16 samples and slow_cold, fast_hot with 2
- symmetric, model: signoff sim signoff/etaprint.toml model at tt, slow_cold, fast_hot, 2 samples
- symmetric, flat: offset finder on the extracted id_array at tt without mismatch, 10 releases
- symmetric, gradient_pair_x: offset finder on the extracted id_array at tt without mismatch, 0.5 mV/um along x on the pair, 8 releases
- symmetric, gradient_x: offset finder on the extracted id_array at tt without mismatch, 0.1 mV/um along x on every device, 10 releases
- symmetric, gradient_y: offset finder on the extracted id_array at tt without mismatch, 0.1 mV/um along y on every device, 10 releases
- common-centroid, dies: signoff sim signoff/id_array_cc.toml array_release, tt with 16 samples and slow_cold, fast_hot with 2
- common-centroid, model: signoff sim build/variant_cc/etaprint.toml model at tt, slow_cold, fast_hot, 2 samples
- common-centroid, flat: offset finder on the extracted id_array_cc at tt without mismatch, 10 releases
- common-centroid, gradient_pair_x: offset finder on the extracted id_array_cc at tt without mismatch, 0.5 mV/um along x on the pair, 8 releases
- common-centroid, gradient_x: offset finder on the extracted id_array_cc at tt without mismatch, 0.1 mV/um along x on every device, 10 releases
- common-centroid, gradient_y: offset finder on the extracted id_array_cc at tt without mismatch, 0.1 mV/um along y on every device, 10 releases

<!-- generated tables: end -->

## What the figures show

Both arrays give balanced, unique IDs. Over 16 dies at tt the mean ones fraction is within one standard
error of 0.5 for both, the mean Hamming distance between dies is within a bit of the ideal 64, and the
slope of the column means is under two of its standard errors (about 0.0024 per column for 16 dies of 8
rows) for either array. So the 16 dies show no left-to-right trend like the one that Su, Holleman and Otis
measured on their symmetric array, and no difference between the two arrays that the dies could resolve.

The gradient study explains why. The pair's lever arm from the placement is +-0.57 um in the symmetric cell,
alternating in sign from one column to the next because the columns are mirrored, and zero in the
common-centroid cell. A gradient on the pair alone moved the symmetric cell's offsets by 1.09 times the
prediction and the common-centroid cell's by nothing that the bisection resolves, which confirms both arms.
A gradient on every device, though, gives both cells an arm of about +-4.5 um, eight times the symmetric
pair's, because the RST pMOS and the other devices of each side are mirrored about the cell's centre line a
few um apart and carry a few percent of the offset variance each. The common-centroid pair removes the
smallest of these arms and leaves the rest. Even so, a real gradient of a few mV/mm moves an offset by
about 10 to 20 uV in either cell, a thousandth of the offset sigma, and the mirrored columns cancel it in a
die's ones fraction.

The costs of the common-centroid cell are real. Keeping the other devices at 5% of a smaller offset
variance made them larger too, so the array takes more than twice the area, and its RST line carries two
and a half times the load. A full bisection of the schematic arrays at tt gives an offset sigma of 34.3 and
30.4 mV on dies 1 and 2 for the common-centroid cell against 52.2 and 42.5 mV for the symmetric one (design
notes; the model's own sigma in the table comes from the 10 to 20 cells of a die near balance and scatters
by a third). Its latch noise is also higher at slow_cold (2.7 against 1.5 mV, an estimate), so the model
masks 9.0% of its bits there against 3.7%, and one of its dies flips 7.0% of its bits between tt and
slow_cold. What it buys is a systematic offset that is the same in the edge columns as inside (0.15 mV
without mismatch, against 0.17 mV inside and 0.50 mV in the edge columns of the symmetric array), because
Q and QB see the same capacitance to within a few aF. The symmetric array's figure is already well inside
the 1 mV that the bit balance needs.

## Which array to use

We use the symmetric array in the product. It meets every row with margin in half the area, with a third
of the reset load and fewer masked bits, and its gradient sensitivity is no worse than the common-centroid
cell's. The common-centroid array suits a placement where a much larger gradient is expected across the
array, for example beside a hot block, and only after its RST pMOS, reset nMOS and switch are also drawn
about a common centroid, since they and not the pair set the cell's lever arm. This agrees with the chip ID
paper's own conclusion, the symmetric array for area- and power-limited use and the common-centroid array
for high statistical precision, though here the area overhead is larger than their 68% because our
common-centroid cell also grew its other devices to keep the make-up of its offset the same at every corner.
