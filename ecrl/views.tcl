set cell $env(CELL)
set build $env(BUILD)

cd $build/mag
load $cell
select top cell

gds write $build/gds/$cell.gds

lef write $build/lef/$cell.lef
quit -noprompt
