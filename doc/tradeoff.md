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
<!-- generated tables: end -->

## Which array to use

Not written yet: the runs above decide it.
