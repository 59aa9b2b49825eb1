* Floorplan of the four spirals
*
* The floorplan holds the spirals, their shields and fill, and no
* device. Each spiral leaves its ports unlabelled here.

.subckt pfd_floorplan VSS
.ends pfd_floorplan
