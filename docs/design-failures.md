# Design failures

Each failure met while designing Sulwick, with its cause and its fix. Figures name the bench and the
corner of the run that showed them; all are schematic unless marked otherwise.

