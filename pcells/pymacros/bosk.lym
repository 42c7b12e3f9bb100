<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>BOSK PCell library</description>
 <version/>
 <category>pymacros</category>
 <prolog/>
 <epilog/>
 <doc/>
 <autorun>true</autorun>
 <autorun-early>false</autorun-early>
 <shortcut/>
 <show-in-menu>false</show-in-menu>
 <group-name/>
 <menu-path/>
 <interpreter>python</interpreter>
 <dsl-interpreter-name/>
 <text># Registers the BOSK library. KLayout puts the python folder beside this one on sys.path.
import bosk

bosk.register()
</text>
</klayout-macro>
