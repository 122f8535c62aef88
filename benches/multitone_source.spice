* source: 10 mV per tone differential, Schroeder phases, 2 x 100 ohm around the vcm pin
bsig sig 0 v = 0.005 * (
+ sin(2*pi*50e3*time-0.000000) +
+ sin(2*pi*100e3*time-0.314159) +
+ sin(2*pi*150e3*time-0.942478) +
+ sin(2*pi*200e3*time-1.884956) +
+ sin(2*pi*250e3*time-3.141593) +
+ sin(2*pi*300e3*time-4.712389) +
+ sin(2*pi*350e3*time-6.597345) +
+ sin(2*pi*400e3*time-8.796459) +
+ sin(2*pi*450e3*time-11.309734) +
+ sin(2*pi*500e3*time-14.137167) +
+ sin(2*pi*550e3*time-17.278760) +
+ sin(2*pi*600e3*time-20.734512) +
+ sin(2*pi*650e3*time-24.504423) +
+ sin(2*pi*700e3*time-28.588493) +
+ sin(2*pi*750e3*time-32.986723) +
+ sin(2*pi*800e3*time-37.699112) +
+ sin(2*pi*850e3*time-42.725660) +
+ sin(2*pi*900e3*time-48.066368) +
+ sin(2*pi*950e3*time-53.721234) +
+ sin(2*pi*1000e3*time-59.690260))
ecm cms 0 vcm 0 1
esp sp cms sig 0 1
esn sn cms sig 0 -1
rsp sp vinp 100
rsn sn vinn 100
