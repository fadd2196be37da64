# limits that name no corner
kind = "cells"
kit = "sky130"
